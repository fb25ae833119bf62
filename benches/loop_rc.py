#!/usr/bin/env python3
"""kt_core loop bench, R+C: the trim search on the chain's netlist (C only), then the
loop deck on the core extracted R+C at the codes and iq it chose (design notes, "Benches and
cells: how each works")."""
import os
import sys

from model import BenchError, figures, need_env, run_ngspice

# name the figures that step 2 prints and this bench passes on
LOOP_FIGURES = ["tune1", "tune2", "iq1_ua", "iq2_ua", "loop_db", "fwd_900_db", "rev_900_db"]


# write a deck: the header, a netlist of kt_core, the fixture and the lines after it, then
# benches/loop.sp's control part with extra lines before its .endc
def write_deck(root, path, title, netlist, after_fixture, before_endc=""):
    src = open(os.path.join(root, "benches", "loop.sp")).read().splitlines(keepends=True)
    out = [f"* kt_core loop bench: {title} (written by benches/loop_rc.py)\n",
           f".include {need_env('SIGNOFF_HEADER')}\n", f".include {netlist}\n"]
    n_fix = n_endc = 0
    for line in src[1:]:
        if line.strip() == ".include fixture.inc":
            out.append(f".include {os.path.join(root, 'benches', 'fixture.inc')}\n")
            out.append(after_fixture)
            n_fix += 1
            continue
        if line.strip() == ".endc":
            out.append(before_endc)
            n_endc += 1
        out.append(line)
    if n_fix != 1 or n_endc != 1:
        raise BenchError("benches/loop.sp: its fixture line or its .endc was not found once")
    with open(path, "w") as f:
        f.writelines(out)


# read the operating point that `print all` wrote: name = value
def read_op(path):
    op = {}
    for line in open(path):
        tok = line.split()
        if len(tok) == 3 and tok[1] == "=":
            op[tok[0].lower()] = float(tok[2])
    if not op:
        raise BenchError(f"{path}: no operating point")
    return op


# write a .nodeset for each of the R+C core's nodes at its net's voltage in step 1
def nodesets(netlist, op):
    """A net's R+C pieces are NET__*; a port's net lies outside the core (x1.NET, or the
    bench's own node), a net inside it at x1.xc.NET. Returns the lines and the count of
    nodes that found no voltage."""
    ports, nodes = [], set()
    for line in open(netlist):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            ports = [t.lower() for t in tok[2:]]
        elif tok[0][0] in "RCrc":
            nodes.update(t.lower() for t in tok[1:3])
        elif tok[0][0] in "Xx":
            k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            nodes.update(t.lower() for t in tok[1:k - 1])
    if not ports:
        raise BenchError(f"{netlist}: no .subckt line")
    lines, missed = [], 0
    for n in sorted(nodes - set(ports) - {"0"}):
        net = n.split("__")[0]
        if net == "vss":
            v = 0.0
        else:
            key = next((k for k in (f"x1.xc.{net}", f"x1.{net}", net) if k in op), None)
            if key is None:
                missed += 1
                continue
            v = op[key]
        lines.append(f".nodeset v(x1.xc.{n})={v:.6g}\n")
    return lines, missed


def main():
    # read the run folder and both netlists; fail if the chain's is missing
    root = os.getcwd()
    d = need_env("SIGNOFF_DIR")
    rc_netlist = need_env("SIGNOFF_NETLIST")
    chain = os.path.join(root, "build", "extracted", "kt_core.chain.spice")
    if not os.path.exists(chain) or os.path.getsize(chain) == 0:
        raise BenchError(f"{chain} missing: make layout chain-netlist")
    # 1. run the trim search on the chain's netlist, then the operating point at its codes and iq
    op_file = os.path.join(d, "op_c.txt")
    write_deck(root, os.path.join(d, "loop_c.sp"), "the chain's netlist (C only), trim search",
               chain, "* the trim search chooses the codes and iq\n",
               f"op\nprint all > {op_file}\n")
    c = figures(run_ngspice(os.path.join(d, "loop_c.sp"), os.path.join(d, "loop_c.log"), root),
                ["tune1", "tune2", "iq1_ua", "iq2_ua", "loop_db"])
    ns, missed = nodesets(rc_netlist, read_op(op_file))
    print(f"loop_rc: codes {c['tune1']:g} {c['tune2']:g}, iq {c['iq1_ua']:g} {c['iq2_ua']:g} uA "
          f"(step 1); {len(ns)} nodesets, {missed} nodes without a voltage", file=sys.stderr)
    # 2. run the loop on the R+C core, held at those codes and iq (set after the fixture, whose
    #    definitions they override: ngspice keeps a parameter's last definition)
    held = (f".param tune1_fix={c['tune1']:g} tune2_fix={c['tune2']:g} "
            f"iq1_fix={c['iq1_ua']:g}e-6 iq2_fix={c['iq2_ua']:g}e-6\n")
    write_deck(root, os.path.join(d, "loop_rc.sp"),
               "kt_core extracted R+C, held at step 1's codes and iq", rc_netlist,
               held + "".join(ns))
    text = run_ngspice(os.path.join(d, "loop_rc.sp"), os.path.join(d, "loop_rc.log"), root)
    r = figures(text, LOOP_FIGURES + ["tune_ac_runs"])
    if r["tune_ac_runs"] != 1:
        raise BenchError("step 2 did not hold the codes and iq (more than one AC run)")
    for n in LOOP_FIGURES:
        print(f"{n} = {r[n]:.6g}")
    print(f"loop_c_db = {c['loop_db']:.6g}")


# run the bench; a failed step prints no figure and exits non-zero
if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"loop_rc: {e}; no figures", file=sys.stderr)
        sys.exit(1)
