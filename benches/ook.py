#!/usr/bin/env python3
"""kowtune ook bench: a 64-bit on-off keyed record through the model, with
kt_ctrl in the loop.

signoff runs it at tt as a command bench (cell = the four leaf blocks). Steps:
  1. the model bench's procedure at this corner (benches/model.py: the chain
     with the extracted stage 1, trim search, fit, tau): the model fitted at tt;
  2. noise: the chain's differential output noise at 900 MHz from .noise,
     referred to the source by the chain's gain, plus the 100 ohm source's own
     noise at 290 K: S_in = onoise^2 / |A|^2 + 4 k 290 K 100 ohm (V^2/Hz, at the
     source's open-circuit voltage). Each side of the source carries half of it
     as narrowband noise about the carrier, n = nI cos(w0 t) + nQ sin(w0 t), with
     nI and nQ seeded trrandom sources (Gaussian, a new value every 1 ns from
     the record's start). A held sequence of variance sigma^2 and step T has the
     two-sided density sigma^2 T sinc^2(f T), so n has the one-sided density
     sigma^2 T sinc^2((f - 900 MHz) T) near 900 MHz: sigma^2 = (S_in / 2) / T.
     The droop is 0.09 dB at 900 +- 80 MHz; the model's tanks pass nothing of
     note beyond. (A white trrandom at 50 ps a step held the step to 50 ps and
     took ten minutes a record; the 1 ns steps take about one.)
  3. the record deck: kt_ctrl (rtl/kt_ctrl.sv, Icarus through ngspice's
     d_cosim, benches/kt_ctrl_cosim.sv) is reset, written through its 3-wire
     port (the codes of the fit, the 64-bit pattern, then run), and then
     drives the model's en (400 ns of each 1 us bit) and the strobe (350 ns);
     the source sends the pattern, a 900 MHz tone for each 1 (a 1 us slot from
     250 ns before each bit's en window), at the given
     level available from the 100 ohm source (-70 dBm: 283 uV peak open-circuit).
     Bench parts, labelled so (the detector and slicer are later work): a
     full-wave envelope detector on the load (|v_out| into a 20 ns RC) and a
     slicer that latches the detector against its threshold at strobe's
     rising edge and holds det for kt_ctrl. The threshold is referred to the
     noise: twice the rms output noise of the model (S_in through the model's
     AC gain, 600-1200 MHz), so it does not follow the signal's level.
  4. From the run: the slicer's decision after each strobe of the record,
     against the bits sent: bit_errors (row ook_record); wake's rising edges
     (wake_rises) and whether the one rise came at the record's end
     (wake_at_end: within one bit after the 64th strobe).
With --sweep or KT_OOK_SWEEP=1 (make ook) it runs the record again at lower
levels in 2 dB steps (12 levels, three at a time) and prints the lowest level
from -70 dBm down with no bit error (lowest_level_dbm).
Any failed step prints no figure and exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
import concurrent.futures

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model as mb  # noqa: E402  the model bench's procedure

# the record's 64-bit pattern, sent oldest bit first (pattern[63] first)
PATTERN = 0xB38F5A1CE9720D64
LEVEL_DBM = -70.0
BIT_S = 1e-6
TS_NOISE = 1e-9          # step of the noise sources nI, nQ
SCLK_HALF = 250e-9        # 2 MHz serial clock, under kt_ctrl's clk/8
CLK_PERIOD = 50e-9        # kt_ctrl's 20 MHz clock
SEED = 7                  # the record's noise draw


def level_to_vpk(dbm):
    """Peak differential open-circuit voltage of a 100 ohm source with this available power."""
    p = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(4 * 100 * p) * math.sqrt(2)


def compile_ctrl(root, d):
    vvp = os.path.join(d, "kt_ctrl.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp,
                        os.path.join(root, "benches", "kt_ctrl_cosim.sv"),
                        os.path.join(root, "rtl", "kt_ctrl.sv")],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0 or not os.path.isfile(vvp):
        raise mb.BenchError("iverilog failed on kt_ctrl:\n" + p.stdout)
    return vvp


def serial_pwl(frames, t_start):
    """PWL points (0/1 V) of csb, sclk and sdi for 12-bit frames (addr, data), MSB first.
    sdi changes 50 ns after sclk falls; sclk rises 250 ns later; csb frames each."""
    csb, sclk, sdi = [(0, 1)], [(0, 0)], [(0, 0)]
    t = t_start
    edge = 2e-9

    def step(lst, at, v):
        if lst[-1][1] != v:
            lst.append((at, lst[-1][1]))
            lst.append((at + edge, v))

    for addr, data in frames:
        word = (addr << 8) | data
        step(csb, t, 0)
        for i in range(12):
            b = (word >> (11 - i)) & 1
            t_bit = t + i * 2 * SCLK_HALF
            step(sdi, t_bit + 50e-9, b)
            step(sclk, t_bit + 300e-9, 1)
            step(sclk, t_bit + 300e-9 + SCLK_HALF, 0)
        t_end = t + 12 * 2 * SCLK_HALF + 150e-9
        step(csb, t_end, 1)
        t = t_end + 300e-9
    return csb, sclk, sdi, t_end


def pwl(points):
    return "pwl(" + " ".join(f"{a:.6e} {b:g}" for a, b in points) + ")"


def record_deck(path, fitres, vvp, vdd, dbm, sig_side, vth, d):
    p = fitres["p"]
    tune1, tune2 = int(fitres["chain"]["tune1"]), int(fitres["chain"]["tune2"])
    frames = [(0x0, (tune2 << 3) | tune1)]
    frames += [(0x8 + k, (PATTERN >> (8 * k)) & 0xFF) for k in range(8)]
    frames += [(0x4, 0x01)]
    t_ser0 = 400e-9
    csb, sclk, sdi, t_cs = serial_pwl(frames, t_ser0)
    # en's first rise: csb's rising edge through two synchroniser flops, the
    # write and the run flop, about five clk edges; checked against the run
    t0 = t_cs + 250e-9
    bits = [(PATTERN >> (63 - k)) & 1 for k in range(64)]
    bp = [(0, 0)]
    for k, b in enumerate(bits):
        a = t0 + k * BIT_S - 0.25 * BIT_S
        if bp[-1][1] != b:
            bp.append((a, bp[-1][1]))
            bp.append((a + 2e-9, b))
    t_stop = t0 + 64 * BIT_S + 0.5 * BIT_S
    td_noise = t0 - 0.5 * BIT_S
    vpk = level_to_vpk(dbm)
    with open(path, "w") as f:
        f.write("* kowtune ook record on the model fitted at tt (written by benches/ook.py)\n")
        f.write(f".control\npre_osdi {fitres['osdi']}\n.endc\n")
        f.write(mb.model_card(p))
        f.write(f".option seed={SEED}\n")
        f.write("* source: the pattern as a 900 MHz tone, 100 ohm differential, noise in series\n")
        f.write(f"VBITS bits 0 {pwl(bp)}\n")
        for side in ("p", "n"):
            for q in ("i", "q"):
                f.write(f"VN{side.upper()}{q.upper()} n{side}{q} 0 dc 0 "
                        f"trrandom(2 {TS_NOISE:g} {td_noise:.6e} {sig_side:.6e} 0)\n")
        w0 = "2*pi*900e6*time"
        f.write(f"BSP sp 0 v = {0.5 * vpk:.6e}*v(bits)*sin({w0}) + v(npi)*cos({w0}) + v(npq)*sin({w0})\n")
        f.write(f"BSN sn 0 v = {-0.5 * vpk:.6e}*v(bits)*sin({w0}) + v(nni)*cos({w0}) + v(nnq)*sin({w0})\n")
        f.write("RSP sp inp 50\nRSN sn inn 50\n")
        f.write("* load: 150 fF || 20 kohm a side\n")
        f.write("RLP outp 0 20k\nRLN outn 0 20k\nCLP outp 0 150f\nCLN outn 0 150f\n")
        f.write("NM inp inn outp outn ena ktm\n")
        f.write("* bench part, later work: envelope detector, full-wave into a 20 ns RC\n")
        f.write("BDR dr 0 v = abs(v(outp) - v(outn))\nRDT dr env 1k\nCDT env 0 20p\n")
        f.write("* bench part, later work: slicer, latched at strobe's rising edge\n")
        f.write(f".model slc adc_bridge in_low={vth:.6e} in_high={vth:.6e}\n")
        f.write("ACMP [env] [cmp] slc\n")
        f.write(".model latch d_dff\n")
        f.write("ALAT cmp strobe NULL NULL det NULL latch\n")
        f.write("* kt_ctrl in Icarus through d_cosim; its clock, reset and serial port\n")
        f.write(f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]\n")
        f.write(".model a2d adc_bridge in_low=0.5 in_high=0.5\n")
        f.write(f"VCLK clka 0 pulse(0 1 {CLK_PERIOD/2:g} 1n 1n {CLK_PERIOD/2 - 1e-9:g} {CLK_PERIOD:g})\n")
        f.write("VRST rsta 0 pwl(0 1 5n 1 6n 0 200n 0 202n 1)\n")
        f.write(f"VCSB csba 0 {pwl(csb)}\nVSCK sclka 0 {pwl(sclk)}\nVSDI sdia 0 {pwl(sdi)}\n")
        f.write("AIN [clka rsta sclka sdia csba] [clk rst_n sclk sdi csb] a2d\n")
        f.write("ACTL [clk rst_n sclk sdi csb det] [en t1_2 t1_1 t1_0 t2_2 t2_1 t2_0 strobe wake] ctrl\n")
        f.write(f".model d2en dac_bridge out_low=0 out_high={vdd:g} t_rise=1n t_fall=1n\n")
        f.write("AEN [en] [ena] d2en\n")
        f.write(".model d2a dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n\n")
        f.write("AMON [strobe det wake t1_0 t1_1 t1_2 t2_0 t2_1 t2_2] "
                "[stba deta wakea c10 c11 c12 c20 c21 c22] d2a\n")
        f.write(".control\nset num_threads=1\n")
        f.write("save ena stba deta wakea env outp outn c10 c11 c12 c20 c21 c22\n")
        # tmax 1 us: the noise sources' 50 ps breakpoints set the step through the record
        f.write(f"tran 5n {t_stop:.6e} 0 1u\n")
        f.write("linearize ena stba deta wakea env outp outn c10 c11 c12 c20 c21 c22\n")
        f.write("set wr_singlescale\nset wr_vecnames\n")
        f.write(f"wrdata {d}/record.txt ena stba deta wakea env outp outn c10 c11 c12 c20 c21 c22\n")
        f.write("echo \"ook: record done\"\n.endc\n.end\n")
    return {"t0": t0, "bits": bits, "t_stop": t_stop, "t_cs": t_cs, "vpk": vpk,
            "codes": (tune1, tune2)}


def edges(t, v, lvl):
    up, dn = [], []
    for k in range(1, len(v)):
        if v[k - 1] < lvl <= v[k]:
            up.append(t[k - 1] + (t[k] - t[k - 1]) * (lvl - v[k - 1]) / (v[k] - v[k - 1]))
        elif v[k - 1] >= lvl > v[k]:
            dn.append(t[k - 1] + (t[k] - t[k - 1]) * (v[k - 1] - lvl) / (v[k - 1] - v[k]))
    return up, dn


def read_record(d, info, vdd):
    tab = mb.read_table(os.path.join(d, "record.txt"))
    t = tab["time"]
    en_up, en_dn = edges(t, tab["ena"], vdd / 2)
    st_up, st_dn = edges(t, tab["stba"], 0.5)
    wk_up, _ = edges(t, tab["wakea"], 0.5)
    if len(en_up) < 64 or len(st_up) < 64 or len(en_dn) < 64:
        raise mb.BenchError(f"kt_ctrl gave {len(en_up)} en windows and {len(st_up)} strobes, not 64")
    if abs(en_up[0] - info["t0"]) > 150e-9:
        raise mb.BenchError(f"en first rose at {en_up[0]*1e9:.0f} ns, not within 150 ns of the "
                            f"source's bit grid ({info['t0']*1e9:.0f} ns)")
    codes = []
    for g in (("c10", "c11", "c12"), ("c20", "c21", "c22")):
        codes.append(sum((1 << i) for i, n in enumerate(g) if tab[n][-1] > 0.5))
    dec, env1, env0 = [], [], []
    for k in range(64):
        ts = st_up[k]
        # the latched decision 20 ns after strobe's rising edge (the latch's 1 ns delay and more)
        j = next(i for i, x in enumerate(t) if x >= ts + 20e-9)
        dec.append(1 if tab["deta"][j] > 0.5 else 0)
        je = next(i for i, x in enumerate(t) if x >= ts)
        (env1 if info["bits"][k] else env0).append(tab["env"][je])
    # the noise that reached the load: rms of v_out on the 5 ns grid over 250-400 ns
    # of each 0 bit's window (the model fully on, no tone)
    acc, cnt = 0.0, 0
    for k in range(64):
        if info["bits"][k]:
            continue
        for i, x in enumerate(t):
            if en_up[k] + 250e-9 <= x <= en_up[k] + 400e-9:
                v = tab["outp"][i] - tab["outn"][i]
                acc += v * v
                cnt += 1
    if cnt < 100:
        raise mb.BenchError("too few noise samples in the record's 0 bits")
    errors = sum(1 for a, b in zip(dec, info["bits"]) if a != b)
    at_end = 1 if (len(wk_up) == 1 and st_up[63] < wk_up[0] < st_up[63] + BIT_S) else 0
    return {
        "bit_errors": errors,
        "wake_rises": len(wk_up),
        "wake_at_end": at_end,
        "en_window_ns": (en_dn[1] - en_up[1]) * 1e9,
        "strobe_ns": (st_up[1] - en_up[1]) * 1e9,
        "bit_period_ns": (en_up[2] - en_up[1]) * 1e9,
        "env_one_mv_min": min(env1) * 1e3 if env1 else float("nan"),
        "env_zero_mv_max": max(env0) * 1e3 if env0 else float("nan"),
        "codes": codes,
        "noise_out_meas_mv_rms": math.sqrt(acc / cnt) * 1e3,
    }


def noise_setup(r):
    """Source-referred noise density and the sigma of each nI, nQ source."""
    s_in = (r["chain"]["chain_onoise_v_rthz"] / r["a9"]) ** 2 + 4 * mb.K_BOLTZ * 290 * 100
    sig_side = math.sqrt((s_in / 2) / TS_NOISE)
    return s_in, sig_side


def record(root, d, r, vvp, vdd, dbm, sig_side, vth):
    os.makedirs(d, exist_ok=True)
    deck = os.path.join(d, "record.sp")
    info = record_deck(deck, r, vvp, vdd, dbm, sig_side, vth, d)
    text = mb.run_ngspice(deck, os.path.join(d, "record.log"), root)
    if "ook: record done" not in text:
        raise mb.BenchError(f"the record at {dbm} dBm did not finish; see {d}/record.log")
    res = read_record(d, info, vdd)
    if tuple(res["codes"]) != info["codes"]:
        raise mb.BenchError(f"kt_ctrl holds codes {res['codes']}, written {info['codes']}")
    return res


def main():
    sweep = "--sweep" in sys.argv[1:] or os.environ.get("KT_OOK_SWEEP") == "1"
    root = os.getcwd()
    d = mb.need_env("SIGNOFF_DIR")
    vdd = float(mb.need_env("SIGNOFF_VDD"))
    r = mb.fit_corner(root, d, vdd)
    vvp = compile_ctrl(root, d)
    s_in, sig_side = noise_setup(r)
    fm, gm = mb.model_ac(root, d, r["osdi"], r["p"], vdd)
    df = fm[1] - fm[0]
    sig_out = math.sqrt(sum(s_in * 10 ** (g / 10) * df for g in gm))
    vth = 2 * sig_out
    res = record(root, d, r, vvp, vdd, LEVEL_DBM, sig_side, vth)
    out = [("model_gain_db", gm[mb.index_of(fm, mb.F_MID)]),
           ("tau_ns", r["p"]["tau"] * 1e9),
           ("noise_in_nv_rthz", math.sqrt(s_in) * 1e9),
           ("noise_out_mv_rms", sig_out * 1e3),
           ("noise_out_meas_mv_rms", res["noise_out_meas_mv_rms"]), ("slicer_mv", vth * 1e3),
           ("level_dbm", LEVEL_DBM),
           ("env_one_mv_min", res["env_one_mv_min"]), ("env_zero_mv_max", res["env_zero_mv_max"]),
           ("en_window_ns", res["en_window_ns"]), ("strobe_ns", res["strobe_ns"]),
           ("bit_period_ns", res["bit_period_ns"]),
           ("wake_rises", res["wake_rises"]), ("wake_at_end", res["wake_at_end"]),
           ("bit_errors", res["bit_errors"])]
    for k, v in out:
        print(f"{k} = {v:.6g}")
    if not sweep:
        return
    levels = [LEVEL_DBM - 2 * k for k in range(1, 13)]

    def one(lv):
        return lv, record(root, os.path.join(d, f"sweep_{-lv:g}"), r, vvp, vdd, lv, sig_side, vth)

    lowest = LEVEL_DBM if res["bit_errors"] == 0 else None
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("OOK_JOBS", "3"))) as ex:
        results = dict(ex.map(one, levels))
    for lv in levels:
        e = results[lv]["bit_errors"]
        print(f"ook sweep (model, tt): {lv:g} dBm: {e} bit errors, wake {'at the end' if results[lv]['wake_at_end'] else 'not at the end'}")
    # the lowest level of the unbroken run of error-free levels from -70 dBm down
    for lv in levels if lowest is not None else []:
        if results[lv]["bit_errors"] != 0:
            break
        lowest = lv
    if lowest is None:
        print("ook sweep (model, tt): bit errors already at -70 dBm")
    elif lowest == levels[-1]:
        print(f"ook sweep (model, tt): no bit error down to {lowest:g} dBm, the sweep's last level")
    else:
        print(f"lowest_level_dbm = {lowest:g}")


if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as e:
        print(f"ook: {e}; no figures", file=sys.stderr)
        sys.exit(1)
