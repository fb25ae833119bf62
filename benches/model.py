#!/usr/bin/env python3
"""kowtune model bench: fits model/kt_model.va to the transistor chain at one
corner and prints how far the fitted model's gain lies from the chain's.

signoff runs it once a corner as a command bench (cell = kt_core), with
SIGNOFF_HEADER (models, corner, temperature, supply), SIGNOFF_NETLIST (the core
extracted C only, each transistor's fingers merged) and SIGNOFF_DIR (the run
folder).

Mode (architecture, "Modes"): --mode normal (the default), lp or hl fits the
model to the chain in that mode: the chain deck sets the fixture's mode
parameter (lp_mode=1 or hl_mode=1) after the fixture, as the thin mode decks
(benches/ac_lp.sp) do, and the trim search reads it (in hl: a 10 dB gain target,
iq held at half scale). The model has no mode of its own: it is fitted per mode.
In hl its input admittance holds kt_atten's shunt (gin 84 mS, 11.9 ohm, at tt:
signoff sim model_hl --corner tt) and each tank's Q is the coils' with the
neg-gm cells off (Q1 6.2, Q2 7.9 there); the fit reads both from the chain as in
normal mode, and the enable state (tau, son) from the chain's wake-up in the
mode. Benches model (normal), model_lp and model_hl (tt only) in
signoff/kowtune.toml.

Steps:
  1. the chain (benches/model_chain.ctl): trim search, AC 600-1200 MHz, .noise
     at 900 MHz, a 1.02 us wake transient;
  2. the fit, from the chain's own node voltages at the tuned point:
       input network: gin + j w cin = I_in / V_in at 900 MHz; kin = |V_g1 / V_in|;
       tank k: its pole, Q and peak of |V_tk / V_gk| (in the chain, so with its
         real load), matched by ck and gk across the coils (lk, rk read from
         cells/kt_coil.spice), and gmk = peak / |Zk| at the peak;
       coupling k12 = |V_g2 / V_t1|, buffer ab = |V_out / V_t2| at 900 MHz;
       vocm, the output common mode, from the transient; ven = vdd / 2;
       tau and son: the enable state's time constant and the share of it at
         which the pairs conduct, set so that the model's envelope reaches half
         its settled value and comes within 1 dB of it (the wake bench's
         measure) when the chain's does;
  3. the model, compiled by OpenVAF, simulated with the same source and load:
     AC over the same grid.
Figures: gain_error_db = |model - chain| at 900 MHz (row model_gain), and
band_error_db, the worst over 860-940 MHz; the fit; the chain's figures it
came from; for the datasheet, the chain's input impedance at 900 MHz as a
parallel R and C (zin_r_kohm, zin_c_ff), its gain from the voltage at its
input pins (gain_from_vin_db) and from the source voltage through a lossless
conjugate match, |v_in / v_src| = 1 / sqrt(4 * 100 ohm * gin)
(gain_matched_db), the reference pins' voltages, the supply current, the
energy of one 350 ns window (the record's WINDOW) and the envelope at 300 ns
(the record's strobe). Files left in the run folder: chain_ac.txt,
chain_wake.txt, model_ac.txt, model_wake.txt, fit.txt.
Any failed step prints no figure and exits non-zero.
"""
import cmath
import math
import os
import re
import subprocess
import sys

# set the tone's frequency
F_MID = 900e6
# name the modes: the fixture's parameter that each sets to 1 (normal sets none)
MODES = {"normal": None, "lp": "lp_mode", "hl": "hl_mode"}
MODE_WORDS = {"normal": "normal mode (lp and hl low)",
              "lp": "low-power mode (lp high: the stages' tails and the buffer's sinks halved)",
              "hl": "high-linearity mode (hl high: kt_atten's shunt across the input, the neg-gm cells off)"}
# set the passband and Boltzmann's constant
BAND = (860e6, 940e6)
K_BOLTZ = 1.380649e-23


# raise BenchError for a failed step: no figure, a non-zero exit
class BenchError(Exception):
    pass


# read a variable that signoff sets; fail if it is missing
def need_env(name):
    v = os.environ.get(name, "")
    if not v:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return v


# read a SPICE number with its scale suffix
def spice_number(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", s.strip())
    if not m:
        raise BenchError(f"cannot read the number {s!r}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    unit = m.group(2).lower()
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if unit.startswith(k):
            return float(m.group(1)) * scale[k]
    if unit:
        raise BenchError(f"cannot read the unit of {s!r}")
    return float(m.group(1))


# read one coil's L and series R from its cell
def coil_values(root):
    """L and series R of one kt_coil, from its cell: the model's coils are two in series.
    R1 is the parameter rs ({rs}); its default on the .subckt line (the specification's
    Q 8) is the loss that the fixture gives every coil unless a bench changes it."""
    vals, params = {}, {}
    for line in open(os.path.join(root, "cells", "kt_coil.spice")):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == "kt_coil":
            params = {k.lower(): v for k, v in (x.split("=", 1) for x in f[2:] if "=" in x)}
        if len(f) >= 4 and f[0].upper() in ("L1", "R1"):
            v = f[3]
            m = re.fullmatch(r"\{\s*(\w+)\s*\}", v)
            if m:
                if m.group(1).lower() not in params:
                    raise BenchError(f"cells/kt_coil.spice: {f[0]} = {v} has no default on the .subckt line")
                v = params[m.group(1).lower()]
            vals[f[0].upper()] = spice_number(v)
    if set(vals) != {"L1", "R1"}:
        raise BenchError("cells/kt_coil.spice: L1 or R1 not found")
    return vals["L1"], vals["R1"]


# copy the kowtune subcircuit from its cell
def top_cell(root):
    """The kowtune subcircuit alone (its leaf cells come from SIGNOFF_NETLIST)."""
    lines, on = [], False
    for line in open(os.path.join(root, "cells", "kowtune.spice")):
        if line.lower().startswith(".subckt kowtune"):
            on = True
        if on:
            lines.append(line)
        if on and line.lower().startswith(".ends"):
            break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise BenchError("cells/kowtune.spice: the kowtune subcircuit was not found")
    return "".join(lines)


# copy the fixture without its .include line
def fixture_body(root):
    out = []
    for line in open(os.path.join(root, "benches", "fixture.inc")):
        if line.lower().startswith(".include"):
            continue
        out.append(line)
    return "".join(out)


# read the mode from the command line
def mode_from_args(argv):
    """The mode given on the command line (--mode NAME or --mode=NAME); normal if none."""
    mode = "normal"
    k = 0
    while k < len(argv):
        a = argv[k]
        if a == "--mode":
            if k + 1 >= len(argv):
                raise BenchError("--mode needs a value: normal, lp or hl")
            mode = argv[k + 1]
            k += 2
            continue
        if a.startswith("--mode="):
            mode = a.split("=", 1)[1]
        k += 1
    if mode not in MODES:
        raise BenchError(f"unknown mode {mode!r}: normal, lp or hl")
    return mode


# write the deck lines that set the mode
def mode_lines(mode):
    """The deck lines that set the mode after the fixture (ngspice keeps the last definition)."""
    if MODES[mode] is None:
        return "* normal mode: the fixture's lp_mode=0 hl_mode=0 stand\n"
    return (f"* {MODE_WORDS[mode]}: set after the fixture, whose definition it overrides\n"
            f".param {MODES[mode]}=1\n")


# run ngspice on a deck into its log; fail on a non-zero exit
def run_ngspice(deck_path, log_path, root):
    with open(log_path, "w") as log:
        p = subprocess.run(["ngspice", "-b", deck_path], cwd=root, stdout=log,
                           stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if p.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path} (exit {p.returncode}); see {log_path}")
    return text


# read the figures that a run printed, the last value of each
def figures(text, names):
    out = {}
    for n in names:
        m = re.findall(rf"^{n} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not m:
            raise BenchError(f"the run printed no {n}")
        out[n] = float(m[-1])
    return out


# read a wrdata table by its column names
def read_table(path):
    rows = [l.split() for l in open(path) if l.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path}: no data")
    head = rows[0]
    data = [[float(x) for x in r] for r in rows[1:]]
    if any(len(r) != len(head) for r in data):
        raise BenchError(f"{path}: ragged table")
    return {h: [r[i] for r in data] for i, h in enumerate(head)}


# ---- 1. run the chain ---------------------------------------------------------

# name the stages' gate nodes as the netlist has them
def gate_nodes(netlist):
    """The stages' gate nodes under the chain's instance x1 (its core xc)."""
    flat = False
    with open(netlist) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0].lower().startswith("x") and "xs1_gp" in (t.lower() for t in tok):
                flat = True
                break
    sep = "_" if flat else "."
    return {f"md_g{k}{s}": f"x1.xc.xs{k}{sep}g{s}" for k in (1, 2) for s in ("p", "n")}


# write the chain's deck, run it and read its figures and AC table
def run_chain(root, d, mode="normal"):
    deck = os.path.join(d, "chain.sp")
    # write the deck: header, netlist, coil, kowtune, the fixture, the mode, the control part
    with open(deck, "w") as f:
        f.write(f"* kowtune model bench: the transistor chain in {mode} mode (written by benches/model.py)\n")
        f.write(f".include {need_env('SIGNOFF_HEADER')}\n")
        f.write(f".include {need_env('SIGNOFF_NETLIST')}\n")
        f.write(f".include {os.path.join(root, 'cells', 'kt_coil.spice')}\n")
        f.write(top_cell(root))
        f.write(fixture_body(root))
        f.write(mode_lines(mode))
        f.write(".control\nset num_threads=1\n")
        # keep the folder's case with setcs: `set` lowercases its value, and a run folder
        # with capitals (a clone under mktemp's /tmp/tmp.XXXXXXXXXX) then misses its files
        f.write(f'setcs md_dir = "{d}"\n')
        # name the stages' gate nodes as the netlist has them: the core extracted flat
        # (Magic's nets xs1_gp ...) or from its schematic (xs1.gp inside kt_stage1)
        for k, v in gate_nodes(need_env('SIGNOFF_NETLIST')).items():
            f.write(f"setcs {k} = {v}\n")
        f.write("source benches/model_chain.ctl\n.endc\n.end\n")
    # run it; read the figures and the AC table
    text = run_ngspice(deck, os.path.join(d, "chain.log"), root)
    ch = figures(text, ["tune1", "tune2", "iq1_ua", "iq2_ua", "chain_onoise_v_rthz",
                        "chain_settled_mv", "chain_t_wake_ns", "chain_i_on_ma", "chain_vocm_v",
                        "chain_v_iref_v", "chain_v_iq1_v", "chain_v_iq2_v", "chain_e_window_nj",
                        "chain_window_ns"])
    t = read_table(os.path.join(d, "chain_ac.txt"))
    ac = {"f": t["f"]}
    for k in ("vin", "iin", "vg1", "vt1", "vg2", "vt2", "vo"):
        ac[k] = [complex(a, b) for a, b in zip(t[k + "_re"], t[k + "_im"])]
    ch["ac"] = ac
    return ch


# ---- 2. fit the model ------------------------------------------------------

# find a frequency's index on the grid; fail if it is not on it
def index_of(fgrid, f0):
    i = min(range(len(fgrid)), key=lambda k: abs(fgrid[k] - f0))
    if abs(fgrid[i] - f0) > 1e3:
        raise BenchError(f"{f0/1e6} MHz is not on the AC grid")
    return i


# find a response's pole, Q and peak
def pole_q_peak(fgrid, h):
    """Pole (peak, parabolic between grid points), Q from the -3 dB edges, peak value."""
    n = len(h)
    i = max(range(n), key=lambda k: h[k])
    if i == 0 or i == n - 1:
        raise BenchError("a tank's peak lies at the edge of the AC grid")
    y0, y1, y2 = (math.log(h[i - 1]), math.log(h[i]), math.log(h[i + 1]))
    den = y0 - 2 * y1 + y2
    dx = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    step = fgrid[i + 1] - fgrid[i]
    fp = fgrid[i] + dx * step
    hpk = math.exp(y1 - 0.25 * (y0 - y2) * dx)
    lvl = hpk / math.sqrt(2)
    a = i
    while a > 0 and h[a] >= lvl:
        a -= 1
    b = i
    while b < n - 1 and h[b] >= lvl:
        b += 1
    if h[a] >= lvl or h[b] >= lvl:
        raise BenchError("a tank's -3 dB edge lies outside the AC grid")
    fa = fgrid[a] + (fgrid[a + 1] - fgrid[a]) * (lvl - h[a]) / (h[a + 1] - h[a])
    fb = fgrid[b - 1] + (fgrid[b] - fgrid[b - 1]) * (h[b - 1] - lvl) / (h[b - 1] - h[b])
    return fp, math.sqrt(fa * fb) / (fb - fa), hpk


# compute a tank's impedance: c and g across the coil
def tank_z(f, c, g, l, r):
    w = 2 * math.pi * f
    return 1 / (1j * w * c + g + 1 / (1j * w * l + r))


# fit a tank's c and g to its pole and Q, and its gm to its peak
def fit_tank(fgrid, h, l, r):
    """c and g across the coils (l, r) that give the measured pole and Q; gm from the peak."""
    fp, q, hpk = pole_q_peak(fgrid, h)
    # start from the pole and Q with the coil's loss; correct c and g until the model's agree
    w = 2 * math.pi * fp
    c = 1 / (w * w * l)
    gl = r / (w * l) ** 2
    gtot = 1 / (q * w * l)
    fine = [fp * (0.8 + 0.4 * k / 4000) for k in range(4001)]
    for _ in range(40):
        g = gtot - gl
        zm = [abs(tank_z(x, c, g, l, r)) for x in fine]
        fpm, qm, _ = pole_q_peak(fine, zm)
        c *= (fpm / fp) ** 2
        gtot *= qm / q
        if abs(fpm / fp - 1) < 1e-7 and abs(qm / q - 1) < 1e-6:
            break
    else:
        raise BenchError("the tank fit did not converge in 40 steps")
    # read gm from the peak against the fitted tank's impedance
    g = gtot - gl
    zm = [abs(tank_z(x, c, g, l, r)) for x in fine]
    _, _, zpk = pole_q_peak(fine, zm)
    return {"f": fp, "q": q, "hpk": hpk, "c": c, "g": g, "gm": hpk / zpk}


# fit the model's parameters to the chain's node voltages at 900 MHz
def fit(root, ch, vdd):
    # read the input admittance and each tank's ratio to its gate
    ac = ch["ac"]
    fg = ac["f"]
    i9 = index_of(fg, F_MID)
    lc, rc = coil_values(root)
    l, r = 2 * lc, 2 * rc
    y = ac["iin"][i9] / ac["vin"][i9]
    h1 = [abs(a / b) for a, b in zip(ac["vt1"], ac["vg1"])]
    h2 = [abs(a / b) for a, b in zip(ac["vt2"], ac["vg2"])]
    t1 = fit_tank(fg, h1, l, r)
    t2 = fit_tank(fg, h2, l, r)
    # collect the parameters; fail on an input admittance that is not passive
    p = {
        "gin": y.real,
        "cin": y.imag / (2 * math.pi * F_MID),
        "kin": abs(ac["vg1"][i9] / ac["vin"][i9]),
        "gm1": t1["gm"], "c1": t1["c"], "g1": t1["g"], "l1v": l, "r1v": r,
        "k12": abs(ac["vg2"][i9] / ac["vt1"][i9]),
        "gm2": t2["gm"], "c2": t2["c"], "g2": t2["g"], "l2v": l, "r2v": r,
        "ab": abs(ac["vo"][i9] / ac["vt2"][i9]),
        "vocm": ch["chain_vocm_v"],
        "ven": vdd / 2,
    }
    if p["gin"] < 0 or p["cin"] < 0:
        raise BenchError(f"the chain's input admittance at 900 MHz is not passive: {y}")
    tanks = {"f1": t1["f"], "q1": t1["q"], "f2": t2["f"], "q2": t2["q"]}
    return p, tanks


# ---- 3. run the model ------------------------------------------------------

# compile the model with OpenVAF
def compile_model(root, d):
    osdi = os.path.join(d, "kt_model.osdi")
    p = subprocess.run(["openvaf", os.path.join(root, "model", "kt_model.va"), "-o", osdi],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError("openvaf failed on model/kt_model.va:\n" + p.stdout)
    return osdi


# write the model card from the parameters
def model_card(p):
    keys = ["gin", "cin", "kin", "gm1", "c1", "g1", "l1v", "r1v", "k12", "gm2", "c2",
            "g2", "l2v", "r2v", "ab", "vocm", "ven", "tau", "son"]
    return ".model ktm kt_model (" + " ".join(f"{k}={p[k]:.9g}" for k in keys) + ")\n"


# write a deck of the model with the chain's source and load, and a control part
def model_deck(path, osdi, p, vdd, control):
    """The model with the chain's source (100 ohm differential) and load (150 fF || 20 kohm a side)."""
    with open(path, "w") as f:
        f.write("* kowtune model bench: kt_model with the source and load (written by benches/model.py)\n")
        f.write(f".control\npre_osdi {osdi}\n.endc\n")
        f.write(model_card(p))
        f.write(f"VEN en 0 {vdd}\n")
        f.write("VSP sp 0 dc 0 ac 0.5 sin(0 0 900e6)\nVSN sn 0 dc 0 ac -0.5 sin(0 0 900e6)\n")
        f.write("RSP sp inp 50 noisy=0\nRSN sn inn 50 noisy=0\n")
        f.write("RLP outp 0 20k\nRLN outn 0 20k\nCLP outp 0 150f\nCLN outn 0 150f\n")
        f.write("NM inp inn outp outn en ktm\n")
        f.write(".control\nset num_threads=1\n" + control + ".endc\n.end\n")


# run AC over the chain's grid and write the gain
MODEL_AC = """ac lin 601 600e6 1200e6
let f = real(frequency)
let gdb = db(mag(v(outp) - v(outn)))
set wr_singlescale
set wr_vecnames
wrdata {out} f gdb
"""

# run the wake transient and write the envelope (the chain's method)
MODEL_WAKE = """alter @vsp[sin] = [ 0 50u 900e6 ]
alter @vsn[sin] = [ 0 -50u 900e6 ]
alter @ven[pulse] = [ 0 {vdd} 20n 1n 1n 10u 20u ]
tran 50p 1.02u 0 50p
linearize outp outn
let vd = v(outp) - v(outn)
set env_w = 200
set env_lo = 0.8e-6
set env_hi = 1.0e-6
source benches/envelope.ctl
if $env_ok = 0
  echo "model: model wake transient: no figures"
  quit 1
end
let env_t_ns = (te - 20e-9)*1e9
let env_rel = amp/aset
unset wr_singlescale
set wr_vecnames
wrdata {out} env_t_ns env_rel
echo "model_settled_mv = $&aset"
echo "model_t_wake_ns = $&t_wake_ns"
"""


# run the model's AC deck and read its gain
def model_ac(root, d, osdi, p, vdd):
    deck = os.path.join(d, "model_ac.sp")
    out = os.path.join(d, "model_ac.txt")
    model_deck(deck, osdi, p, vdd, MODEL_AC.format(out=out))
    run_ngspice(deck, os.path.join(d, "model_ac.log"), root)
    t = read_table(out)
    return t["f"], t["gdb"]


# run the model's wake deck and read its wake-up time
def model_wake(root, d, osdi, p, vdd):
    deck = os.path.join(d, "model_wake.sp")
    out = os.path.join(d, "model_wake.txt")
    model_deck(deck, osdi, p, vdd, MODEL_WAKE.format(out=out, vdd=vdd))
    text = run_ngspice(deck, os.path.join(d, "model_wake.log"), root)
    v = figures(text, ["model_settled_mv", "model_t_wake_ns"])
    if v["model_settled_mv"] <= 0:
        raise BenchError("the model gave no output tone")
    return v["model_t_wake_ns"]


# set the envelope's levels: half, and 1 dB under its settled value
C50 = 1 - math.sqrt(0.5)          # 1 - s at which h^2 = 0.5, over (1 - son)
C91 = 1 - 10 ** (-1 / 40)         # 1 - s at which h^2 = -1 dB, over (1 - son)


# estimate ln(1 - son) from the ratio of the model's two times
def log_one_less_son(r):
    """ln(1 - son) from r = t(-1 dB) / t(half) of the model's envelope, ignoring the
    tanks' ring-up: with s = 1 - exp(-t / tau), r = (ln C91 + L) / (ln C50 + L)."""
    if r >= math.log(C91) / math.log(C50):
        return 0.0
    return min(0.0, (math.log(C91) - r * math.log(C50)) / (r - 1))


# find the first time that the envelope reaches a level
def first_time(path, level):
    t = read_table(path)
    for x, v in zip(t["env_t_ns"], t["env_rel"]):
        if v >= level:
            return x
    raise BenchError(f"{path}: the envelope never reaches {level} of its settled value")


# read the envelope at a time
def env_at(path, t_ns):
    t = read_table(path)
    k = min(range(len(t["env_t_ns"])), key=lambda i: abs(t["env_t_ns"][i] - t_ns))
    return t["env_rel"][k]


# fit tau and son to the chain's envelope
def fit_enable(root, d, osdi, p, vdd, t89c):
    """tau and son from the chain's envelope: a first guess from its two times, then
    model runs: for each son, secant steps on tau until the half time agrees (t_half
    scales with tau); around that, secant steps on ln(1 - son) until the -1 dB time
    agrees too. Both within 1 ns; at most 40 model runs."""
    # read the chain's half time; count the model runs
    t50c = first_time(os.path.join(d, "chain_wake.txt"), 0.5)
    runs = [0]

    # run the model at tau and son; read its two times
    def run(tau, lg):
        if runs[0] >= 40:
            raise BenchError(f"the enable fit did not settle in 40 model runs (chain: half "
                             f"{t50c:.1f} ns, -1 dB {t89c:.1f} ns)")
        runs[0] += 1
        p["tau"], p["son"] = tau, 1 - math.exp(lg)
        t89m = model_wake(root, d, osdi, p, vdd)
        t50m = first_time(os.path.join(d, "model_wake.txt"), 0.5)
        print(f"model: enable fit run {runs[0]}: tau {tau*1e9:.2f} ns son {p['son']:.4f}: "
              f"half {t50m:.1f} ns, -1 dB {t89m:.1f} ns", file=sys.stderr)
        return t50m, t89m

    # find tau for this son
    def tau_for(lg, tau):
        """tau at which the half time is the chain's, at this son."""
        t50m, t89m = run(tau, lg)
        tau_prev, err_prev = None, None
        while abs(t50m - t50c) > 1.0:
            err = t50m - t50c
            if tau_prev is None or err == err_prev:
                nxt = tau * t50c / t50m
            else:
                nxt = tau - err * (tau - tau_prev) / (err - err_prev)
            tau_prev, err_prev = tau, err
            tau = max(nxt, 0.2 * tau)
            t50m, t89m = run(tau, lg)
        return tau, t89m

    # guess son and tau from the chain's two times, then fit tau
    lg = log_one_less_son(t89c / t50c)
    tau = -t50c / (math.log(C50) + lg) * 1e-9
    tau, t89m = tau_for(lg, tau)
    # step ln(1 - son) by secants until the -1 dB time agrees, tau refitted at each step
    lg_prev, e_prev = None, None
    while abs(t89m - t89c) > 1.0:
        e = t89m - t89c
        if lg == 0.0 and e < 0:
            raise BenchError("the chain's envelope rises more slowly than the model can with son = 0")
        if lg_prev is None or e == e_prev:
            nxt = lg + log_one_less_son(t89c / t50c) - log_one_less_son(t89m / t50c)
        else:
            nxt = lg - e * (lg - lg_prev) / (e - e_prev)
        lg_prev, e_prev = lg, e
        lg = min(0.0, nxt)
        tau, t89m = tau_for(lg, tau)
    # read the model's half time at the result
    t50m = first_time(os.path.join(d, "model_wake.txt"), 0.5)
    return t89m, t50c, t50m


# run the model bench's procedure at one corner in one mode
def fit_corner(root, d, vdd, mode="normal"):
    """The model bench's procedure at one corner in one mode: chain runs, fit, tau.
    Returns everything."""
    # run the chain, fit the model, compile it and fit tau and son
    ch = run_chain(root, d, mode)
    p, tanks = fit(root, ch, vdd)
    osdi = compile_model(root, d)
    t_model, t50c, t50m = fit_enable(root, d, osdi, p, vdd, ch["chain_t_wake_ns"])
    # compute the chain's noise figure at 900 MHz
    ac = ch["ac"]
    i9 = index_of(ac["f"], F_MID)
    a9 = abs(ac["vo"][i9])
    nf = 1 + ch["chain_onoise_v_rthz"] ** 2 / (a9 * a9 * 4 * K_BOLTZ * 290 * 100)
    # return everything, with both envelopes at 300 ns
    return {"mode": mode, "chain": ch, "p": p, "tanks": tanks, "osdi": osdi, "t_model": t_model,
            "t50_chain": t50c, "t50_model": t50m,
            "env300_chain": env_at(os.path.join(d, "chain_wake.txt"), 300.0),
            "env300_model": env_at(os.path.join(d, "model_wake.txt"), 300.0),
            "nf_db": 10 * math.log10(nf), "a9": a9}


# fit the model and print its figures
def main():
    # read the mode, the run folder and the supply
    mode = mode_from_args(sys.argv[1:])
    root = os.getcwd()
    d = need_env("SIGNOFF_DIR")
    vdd = float(need_env("SIGNOFF_VDD"))
    # print the mode first, so that the log names what was fitted
    print(f"model: fitted in {MODE_WORDS[mode]}")
    r = fit_corner(root, d, vdd, mode)
    # run the model's AC; fail if its grid differs from the chain's
    ch, p = r["chain"], r["p"]
    fg = ch["ac"]["f"]
    gc = [20 * math.log10(abs(v)) for v in ch["ac"]["vo"]]
    fm, gm = model_ac(root, d, r["osdi"], p, vdd)
    if len(fm) != len(fg) or any(abs(a - b) > 1e3 for a, b in zip(fm, fg)):
        raise BenchError("the model's AC grid differs from the chain's")
    # write the chain's gain table
    with open(os.path.join(d, "chain_gain.txt"), "w") as f:
        f.write("f gdb\n")
        for a, b in zip(fg, gc):
            f.write(f"{a:.6e} {b:.6f}\n")
    # take the gain errors at 900 MHz and over the band
    i9 = index_of(fg, F_MID)
    err9 = abs(gm[i9] - gc[i9])
    band = [k for k, x in enumerate(fg) if BAND[0] - 1e3 <= x <= BAND[1] + 1e3]
    errb = max(abs(gm[k] - gc[k]) for k in band)
    # write the fitted model card
    with open(os.path.join(d, "fit.txt"), "w") as f:
        f.write(f"* kt_model fitted at {os.environ.get('SIGNOFF_CORNER', '?')} in {mode} mode by benches/model.py\n")
        f.write(model_card(p))
    # print the figures
    t = r["tanks"]
    out = [
        ("tune1", ch["tune1"]), ("tune2", ch["tune2"]),
        ("iq1_ua", ch["iq1_ua"]), ("iq2_ua", ch["iq2_ua"]),
        ("chain_gain_db", gc[i9]), ("model_gain_db", gm[i9]),
        ("pole1_mhz", t["f1"] / 1e6), ("q1", t["q1"]),
        ("pole2_mhz", t["f2"] / 1e6), ("q2", t["q2"]),
        ("gin_ms", p["gin"] * 1e3), ("cin_ff", p["cin"] * 1e15), ("kin", p["kin"]),
        ("gm1_ms", p["gm1"] * 1e3), ("c1_ff", p["c1"] * 1e15), ("g1_us", p["g1"] * 1e6),
        ("k12", p["k12"]),
        ("gm2_ms", p["gm2"] * 1e3), ("c2_ff", p["c2"] * 1e15), ("g2_us", p["g2"] * 1e6),
        ("ab", p["ab"]), ("vocm_v", p["vocm"]),
        ("tau_ns", p["tau"] * 1e9), ("son", p["son"]),
        ("chain_t_half_ns", r["t50_chain"]), ("model_t_half_ns", r["t50_model"]),
        ("chain_t_wake_ns", ch["chain_t_wake_ns"]), ("model_t_wake_ns", r["t_model"]),
        ("chain_env_300ns", r["env300_chain"]), ("model_env_300ns", r["env300_model"]),
        ("chain_nf_db", r["nf_db"]), ("chain_i_on_ma", ch["chain_i_on_ma"]),
        ("chain_e_window_nj", ch["chain_e_window_nj"]), ("chain_window_ns", ch["chain_window_ns"]),
        ("v_iref_v", ch["chain_v_iref_v"]), ("v_iq1_v", ch["chain_v_iq1_v"]),
        ("v_iq2_v", ch["chain_v_iq2_v"]),
        ("zin_r_kohm", 1e-3 / p["gin"]), ("zin_c_ff", p["cin"] * 1e15),
        ("gain_from_vin_db", 20 * math.log10(abs(ch["ac"]["vo"][i9] / ch["ac"]["vin"][i9]))),
        ("gain_matched_db", 20 * math.log10(abs(ch["ac"]["vo"][i9] / ch["ac"]["vin"][i9]))
         - 10 * math.log10(4 * 100 * p["gin"])),
        ("band_error_db", errb), ("gain_error_db", err9),
    ]
    for k, v in out:
        print(f"{k} = {v:.6g}")


# run the bench; a failed step prints no figure and exits non-zero
if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"model: {e}; no figures", file=sys.stderr)
        sys.exit(1)
