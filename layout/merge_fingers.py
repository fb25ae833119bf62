#!/usr/bin/env python3
"""The chain's netlist of a drawn stage: Magic's C-only extraction with each
transistor's parallel fingers as one device.

    python3 layout/merge_fingers.py IN.spice OUT.spice

Magic extracts every gate finger as a device of its own: the redrawn stage 1
has 389 transistors where its schematic has 45, and the chain's transient
benches (wake, osc) ran past their time with both stages extracted. In a
capacitance-only extraction the fingers of one transistor share their four
nets (their wiring's resistance is not there to tell them apart), so they are
one device with the summed width and finger count; the kit's model bins on
the width a finger, which stays as drawn. Two fingers are merged when they
have the same model, gate, bulk, channel length and finger width and the same
pair of source/drain nets (either way round: the kit's MOSFETs are
symmetric); junction areas and perimeters are summed, a swapped finger's
source and drain swapped with them. Every other line (capacitors, resistors,
MIMs, the antenna diodes, the subcircuit lines) is copied as it is. An R+C netlist is refused:
there the fingers' nets differ and nothing would merge the same way.

Prints the transistor count before and after for each subcircuit; exits
non-zero on an unreadable line or an input with resistors.
"""
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")


def fail(msg):
    print(f"merge_fingers: {msg}", file=sys.stderr)
    sys.exit(1)


def params(tokens, line):
    kv = {}
    for t in tokens:
        m = re.match(r"^([a-z]+)=([-+0-9.eE]+)$", t)
        if not m:
            fail(f"unreadable parameter {t!r} in: {line}")
        kv[m.group(1)] = float(m.group(2))
    return kv


def main():
    if len(sys.argv) != 3:
        fail("usage: merge_fingers.py IN.spice OUT.spice")
    src, dst = sys.argv[1], sys.argv[2]
    try:
        lines = open(src).read().split("\n")
    except OSError as e:
        fail(f"{src}: {e}")
    if any(l.startswith("+") for l in lines):
        fail(f"{src}: continuation lines are not read")
    out, groups, order, sub = [], {}, [], None
    counts = {}
    for ln in lines:
        t = ln.split()
        if ln.startswith(".subckt"):
            sub, groups, order = t[1], {}, []
            counts[sub] = [0, 0]
            out.append(ln)
            continue
        if ln.startswith(".ends"):
            for k in order:
                g = groups[k]
                d, gate, s, b, model, kv, _ = g
                body = " ".join(f"{p}={kv[p]:.6g}" for p in ("ad", "pd", "as", "ps", "w", "l", "nf") if p in kv)
                out.append(f"X{g[6]} {d} {gate} {s} {b} {model} {body}")
                counts[sub][1] += 1
            sub = None
            out.append(ln)
            continue
        if sub and t and t[0][0] in "Rr":
            fail(f"{src} has resistors ({t[0]}): only a C-only extraction can be merged")
        if sub and t and t[0][0] in "Xx" and len(t) >= 6 and MOS.match(t[5]):
            d, gate, s, b, model = t[1:6]
            kv = params(t[6:], ln)
            for p in ("w", "l"):
                if p not in kv:
                    fail(f"no {p} in: {ln}")
            nf = kv.get("nf", 1.0)
            wf = round(kv["w"] / nf, 6)
            key = (model, gate, b, kv["l"], wf, tuple(sorted((d, s))))
            counts[sub][0] += 1
            if key not in groups:
                kv = dict(kv, nf=nf)
                groups[key] = [d, gate, s, b, model, kv, t[0][1:]]
                order.append(key)
                continue
            g = groups[key]
            gk = g[5]
            same = (d == g[0])
            for p, q in (("ad", "ad"), ("pd", "pd"), ("as", "as"), ("ps", "ps")) if same else \
                    (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd")):
                if p in kv:
                    gk[q] = gk.get(q, 0.0) + kv[p]
            gk["w"] += kv["w"]
            gk["nf"] += nf
            continue
        out.append(ln)
    if sub is not None:
        fail(f"{src}: subcircuit {sub} has no .ends")
    if not counts:
        fail(f"{src}: no subcircuit")
    with open(dst, "w") as f:
        f.write("\n".join(out))
    for k, (a, b) in counts.items():
        print(f"merge_fingers: {k}: {a} transistors as extracted, {b} after merging parallel fingers ({src} -> {dst})")


if __name__ == "__main__":
    main()
