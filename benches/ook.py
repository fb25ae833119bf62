#!/usr/bin/env python3
"""kowtune ook bench: a 64-bit on-off keyed record through the model, with
kt_ctrl in the loop.

signoff runs it at tt as a command bench (cell = kt_core), in
normal mode (bench ook) or, with --mode lp, in low-power mode (bench ook_lp).
Steps:
  1. the model bench's procedure at this corner in this mode (benches/model.py:
     the chain, the core extracted C only, the mode's parameter set after
     the fixture, trim search, fit, tau): the model fitted at tt in that mode;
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
     port in the order codes (those of the fit), timing (WINDOW 7, STROBE 6,
     PERIOD 20: 350 ns of each 1 us bit, strobe 300 ns after en rises), the
     eight PATTERN bytes, then CTRL: run, with lp set in low-power mode (0x01
     normal, 0x05 lp; hl stays 0); it then drives the model's en and the
     strobe. The model has no mode pin (it is fitted in the mode), so kt_ctrl's
     lp and hl outputs drive nothing here: the run checks them instead, lp high
     in low-power mode and low in normal mode, hl low in both, from en's first
     rise to the record's end; a wrong level fails the bench. The source
     sends the pattern, a 900 MHz tone for each 1 in a 1 us slot, at the
     mode's level available from the 100 ohm source (normal -70 dBm: 283 uV
     peak open-circuit; lp -64 dBm: 564 uV; see LEVEL_DBM). The
     transmitter's bit grid is its own: its slots start 250 ns before
     kt_ctrl's en windows give or take a phase drawn (seeded) within +-175 ns
     of the bench's estimate of en's first rise, the estimate checked within
     75 ns in the run, so that the phase met lies inside the stated timing
     tolerance of +-250 ns; the phase met is printed (tx_phase_ns).
     Bench parts, labelled so (the detector is not designed yet): an envelope
     detector on the load with a stated input-referred noise (20 nV/rtHz,
     differential, drawn like the source's noise about the carrier from two
     more seeded trrandom sources: 0.63 mV rms over the 1 GHz it spans) and a
     stated input offset (5 mV), both in series with its input, then a
     full-wave rectifier into a 20 ns RC; and a slicer that latches the
     detector against a fixed threshold (10 mV, chosen from the detector's
     offset and the nominal 1 at -70 dBm, not from the chain's noise; see
     DET_* and SLICER_V) at strobe's rising edge and holds det for kt_ctrl.
  4. From the run: the slicer's decision after each strobe of the record,
     against the bits sent: bit_errors (rows ook_record, ook_record_lp); the
     levels of kt_ctrl's lp and hl outputs held through the record (lp_pin,
     hl_pin, printed once checked); wake's rising edges
     (wake_rises) and whether the one rise came at the record's end
     (wake_at_end: within one bit after the 64th strobe).
With --sweep or KT_OOK_SWEEP=1 (make ook) it runs the record again at lower
levels in 2 dB steps (8 levels, OOK_JOBS at a time, 3 unless set) and prints
the lowest level from the mode's record level down with no bit error
(lowest_level_dbm) and a line that names the mode and the detector and slicer
it assumes.
Any failed step prints no figure and exits non-zero.
"""
import math
import os
import random
import re
import shutil
import subprocess
import sys
import concurrent.futures

# import the model bench's procedure from beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model as mb  # noqa: E402  the model bench's procedure

# set the record's 64-bit pattern, sent oldest bit first (pattern[63] first)
PATTERN = 0xB38F5A1CE9720D64
# set the record's level (dBm available from the source), by mode. Normal: -70 dBm,
# 4 dB above the lowest level with no bit error, -74 dBm (make ook). Low power has
# about 7 dB less gain (signoff sim model_lp --corner tt: the model 34.4 dB, the
# chain 34.3 dB, against 41.5 / 41.4 dB in normal mode) and half the chain's noise
# at the load (1.5 mV rms against 3.0): the lp record runs with the same 4 dB above
# its own lowest level, -68 dBm (KT_OOK_SWEEP=1 signoff sim ook_lp --corner tt,
# model fitted in lp at tt, the sweep from -56 dBm down in 2 dB steps: no bit error
# down to -68 dBm, 16 at -70, 32 at -72), so at -64 dBm (564 uV peak open-circuit).
LEVEL_DBM = {"normal": -70.0, "lp": -64.0}
# set the CTRL byte that starts the record: bit0 run, bit2 lp, bit3 hl
CTRL_RUN = {"normal": 0x01, "lp": 0x05}
# set the levels that kt_ctrl's mode outputs must hold through the record (lp, hl)
MODE_PINS = {"normal": (0, 0), "lp": (1, 0)}
# set the bit's slot, 1 us
BIT_S = 1e-6
# set kt_ctrl's timing, clk cycles: en 350 ns, strobe at 300 ns, 1 us. The window is cut to
# what the strobe needs (its cycle, then en falls): the slowest corner's wake-up to within
# 1 dB is 238 ns (normal, ss_cold; low power 222 ns), so the strobe at 300 ns leaves 62 ns,
# three of the detector's 20 ns, after it; 50 ns less window is 12.5 % less energy a bit
WINDOW, STROBE, PERIOD = 7, 6, 20
# set the noise sources' step, the serial and system clocks and the seed
TS_NOISE = 1e-9          # step of the noise sources nI, nQ
SCLK_HALF = 250e-9        # 2 MHz serial clock, under kt_ctrl's clk/8
CLK_PERIOD = 50e-9        # kt_ctrl's 20 MHz clock
SEED = 7                  # the record's noise draw and the transmitter's phase

# ---- set the bench part, the envelope detector on the load (150 fF || 20 kohm a side),
# stated, not designed yet. Both figures are what a low-power detector on SKY130
# at that load would have (estimates from the kit's figures, not a drawn circuit):
# - input offset 5 mV: its input pair may take about half the load's 150 fF, so
#   about 8 um2 of gate a device (nfet_01v8, about 8 fF/um2); the kit's vth0
#   mismatch, 3.36 mV um a device (sky130_fd_pr__nfet_01v8 mismatch corner,
#   vth0_slope), gives sqrt(2) * 3.36 / sqrt(8) = 1.7 mV sigma for the pair;
#   stated at 3 sigma. A DC voltage in series with the input: a 0 then reads
#   |offset| and a 1 barely moves (either sign gives the same after the rectifier).
# - input noise 20 nV/rtHz, differential: the pair at 5 uA a side in weak
#   inversion, gm = I / (n UT) = 0.15 mS (n 1.3), 2qI / gm^2 gives 8.2 nV/rtHz a
#   device, 12 for the pair; its loads and the rectifier about double the noise
#   power (17), rounded up. Only noise near the carrier reaches the envelope, so
#   the bench draws it as the source's noise is drawn (nI cos + nQ sin at 1 ns a
#   step): one-sided density sigma^2 T at 900 MHz, so sigma = e_n / sqrt(T), the
#   rms over the 1 GHz (1 / T) the draw spans: 0.63 mV.
DET_EN = 20e-9            # V/rtHz, input-referred, differential
DET_VOS = 5e-3            # V, input-referred
# ---- set the bench part's slicer threshold, fixed in volts, from the detector and
# the nominal signal, never from the chain's noise (design review RV4). The
# detector's floor is its offset (a 0 reads 5 mV, moved little by its own
# 0.63 mV of noise). The nominal 1 at -70 dBm: 283 uV peak from the source times
# the chain's 40.3 dB at tt (signoff sim ac, tt, stage 1 extracted: 40.27 dB) is
# 29 mV peak at the load, 18.5 mV after the full-wave rectifier (2 / pi of the
# peak). The threshold sits at their geometric mean, sqrt(5 * 18.5) = 9.6 mV,
# rounded to 10 mV: a 0 at the offset is 6 dB under it, and a 1 needs 15.7 mV
# peak at the load, a gain of 34.9 dB from the source at -70 dBm, so the record
# reads with 5.4 dB of gain to spare at tt and fails a larger loss. The
# low-power record keeps this detector and threshold and runs at a higher level
# (LEVEL_DBM) instead.
SLICER_V = 10e-3
# ---- set the transmitter's bit grid: its own clock, its slots (each 1's tone for
# 1 us) nominally from 250 ns before kt_ctrl's en windows. Timing tolerance
# stated: +-250 ns (a 1's tone then starts 0 to 500 ns before en rises and
# spans the strobe at 300 ns with 200 ns to spare; the next slot starts at least
# 200 ns after the strobe). The phase is drawn within +-175 ns of the bench's
# estimate of en's first rise, whose error the run checks within 75 ns.
TX_TOL = 250e-9
TX_DRAW = 175e-9
EN_EST_TOL = 75e-9


# convert an available power to the source's peak voltage
def level_to_vpk(dbm):
    """Peak differential open-circuit voltage of a 100 ohm source with this available power."""
    p = 1e-3 * 10 ** (dbm / 10)
    return math.sqrt(4 * 100 * p) * math.sqrt(2)


# compile kt_ctrl and its co-simulation bench with Icarus
def compile_ctrl(root, d):
    vvp = os.path.join(d, "kt_ctrl.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp,
                        os.path.join(root, "benches", "kt_ctrl_cosim.sv"),
                        os.path.join(root, "rtl", "kt_ctrl.sv")],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0 or not os.path.isfile(vvp):
        raise mb.BenchError("iverilog failed on kt_ctrl:\n" + p.stdout)
    return vvp


# draw the serial port's frames as PWL points
def serial_pwl(frames, t_start):
    """PWL points (0/1 V) of csb, sclk and sdi for 12-bit frames (addr, data), MSB first.
    sdi changes 50 ns after sclk falls; sclk rises 250 ns later; csb frames each."""
    csb, sclk, sdi = [(0, 1)], [(0, 0)], [(0, 0)]
    t = t_start
    edge = 2e-9

    # add a step with a 2 ns edge to a PWL list
    def step(lst, at, v):
        if lst[-1][1] != v:
            lst.append((at, lst[-1][1]))
            lst.append((at + edge, v))

    # send each frame's 12 bits, MSB first, csb low around them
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


# write PWL points as an ngspice pwl()
def pwl(points):
    return "pwl(" + " ".join(f"{a:.6e} {b:g}" for a, b in points) + ")"


# write the record's deck; return what the check needs
def record_deck(path, fitres, vvp, vdd, dbm, sig_side, d):
    # read the fit and the codes
    p = fitres["p"]
    mode = fitres["mode"]
    tune1, tune2 = int(fitres["chain"]["tune1"]), int(fitres["chain"]["tune2"])
    # write codes, timing, all eight PATTERN bytes, then CTRL with run and the mode's
    # bit (kt_ctrl wakes only on a record taken after the whole pattern is written)
    frames = [(0x0, (tune2 << 3) | tune1)]
    frames += [(0x1, WINDOW), (0x2, STROBE), (0x3, PERIOD)]
    frames += [(0x8 + k, (PATTERN >> (8 * k)) & 0xFF) for k in range(8)]
    frames += [(0x4, CTRL_RUN[mode])]
    # draw the serial frames from 400 ns
    t_ser0 = 400e-9
    csb, sclk, sdi, t_cs = serial_pwl(frames, t_ser0)
    # estimate en's first rise: csb's rising edge through two synchroniser
    # flops, the write and the run flop (178 ns after it in the run of b6d3961);
    # checked against the run within EN_EST_TOL
    t0 = t_cs + 175e-9
    # draw the transmitter's bit grid at its own seeded phase
    phase = random.Random(SEED).uniform(-TX_DRAW, TX_DRAW)
    slot0 = t0 - 0.25 * BIT_S + phase
    # draw the pattern's bits as PWL points, oldest first
    bits = [(PATTERN >> (63 - k)) & 1 for k in range(64)]
    bp = [(0, 0)]
    for k, b in enumerate(bits):
        a = slot0 + k * BIT_S
        if bp[-1][1] != b:
            bp.append((a, bp[-1][1]))
            bp.append((a + 2e-9, b))
    # set the run's end, the noise sources' start and the tone's peak
    t_stop = t0 + 64 * BIT_S + 0.5 * BIT_S
    td_noise = t0 - 0.5 * BIT_S
    vpk = level_to_vpk(dbm)
    # write the deck
    with open(path, "w") as f:
        f.write(f"* kowtune ook record on the model fitted at tt in {mode} mode, {dbm:g} dBm "
                f"(written by benches/ook.py)\n")
        f.write(f".control\npre_osdi {fitres['osdi']}\n.endc\n")
        f.write(mb.model_card(p))
        f.write(f".option seed={SEED}\n")
        f.write("* source: the pattern as a 900 MHz tone, 100 ohm differential, noise in series\n")
        f.write(f"VBITS bits 0 {pwl(bp)}\n")
        for side in ("p", "n"):
            for q in ("i", "q"):
                f.write(f"VN{side.upper()}{q.upper()} n{side}{q} 0 dc 0 "
                        f"trrandom(2 {TS_NOISE:g} {td_noise:.6e} {sig_side:.6e} 0)\n")
        f.write(f"* bench part (detector, stated): input-referred noise {DET_EN*1e9:g} nV/rtHz "
                f"differential, {det_sigma()*1e3:.3g} mV rms over the {1e-9/TS_NOISE:g} GHz "
                f"about the carrier that its draw spans\n")
        for q in ("i", "q"):
            f.write(f"VDN{q.upper()} dn{q} 0 dc 0 "
                    f"trrandom(2 {TS_NOISE:g} {td_noise:.6e} {det_sigma():.6e} 0)\n")
        w0 = "2*pi*900e6*time"
        f.write(f"BSP sp 0 v = {0.5 * vpk:.6e}*v(bits)*sin({w0}) + v(npi)*cos({w0}) + v(npq)*sin({w0})\n")
        f.write(f"BSN sn 0 v = {-0.5 * vpk:.6e}*v(bits)*sin({w0}) + v(nni)*cos({w0}) + v(nnq)*sin({w0})\n")
        f.write("RSP sp inp 50\nRSN sn inn 50\n")
        f.write("* load: 150 fF || 20 kohm a side\n")
        f.write("RLP outp 0 20k\nRLN outn 0 20k\nCLP outp 0 150f\nCLN outn 0 150f\n")
        f.write("NM inp inn outp outn ena ktm\n")
        f.write(f"* bench part (detector, stated): its input offset {DET_VOS*1e3:g} mV and noise in "
                f"series with its input, a full-wave rectifier, a 20 ns RC\n")
        f.write(f"BDR dr 0 v = abs(v(outp) - v(outn) + {DET_VOS:.6e} + v(dni)*cos({w0}) + v(dnq)*sin({w0}))\n")
        f.write("RDT dr env 1k\nCDT env 0 20p\n")
        f.write(f"* bench part (slicer): fixed threshold {SLICER_V*1e3:g} mV, latched at strobe's rising edge\n")
        f.write(f".model slc adc_bridge in_low={SLICER_V:.6e} in_high={SLICER_V:.6e}\n")
        f.write("ACMP [env] [cmp] slc\n")
        f.write(".model latch d_dff\n")
        f.write("ALAT cmp strobe NULL NULL det NULL latch\n")
        f.write("* kt_ctrl in Icarus through d_cosim; its clock, reset and serial port\n")
        # name the compiled bench alone: ngspice lowercases a .model's strings, so a
        # path with capitals (a clone under mktemp's /tmp/tmp.XXXXXXXXXX) is not found; the
        # record runs in its own folder (record(), below), where the copy of it lies
        f.write(f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{os.path.basename(vvp)}\"]\n")
        f.write(".model a2d adc_bridge in_low=0.5 in_high=0.5\n")
        f.write(f"VCLK clka 0 pulse(0 1 {CLK_PERIOD/2:g} 1n 1n {CLK_PERIOD/2 - 1e-9:g} {CLK_PERIOD:g})\n")
        f.write("VRST rsta 0 pwl(0 1 5n 1 6n 0 200n 0 202n 1)\n")
        f.write(f"VCSB csba 0 {pwl(csb)}\nVSCK sclka 0 {pwl(sclk)}\nVSDI sdia 0 {pwl(sdi)}\n")
        f.write("AIN [clka rsta sclka sdia csba] [clk rst_n sclk sdi csb] a2d\n")
        f.write("ACTL [clk rst_n sclk sdi csb det] [en t1_2 t1_1 t1_0 t2_2 t2_1 t2_0 strobe wake lp hl] ctrl\n")
        f.write(f".model d2en dac_bridge out_low=0 out_high={vdd:g} t_rise=1n t_fall=1n\n")
        f.write("AEN [en] [ena] d2en\n")
        f.write(".model d2a dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n\n")
        f.write("* kt_ctrl's mode pins lp and hl: monitored only (the model is fitted in the mode)\n")
        f.write("AMON [strobe det wake t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 lp hl] "
                "[stba deta wakea c10 c11 c12 c20 c21 c22 lpa hla] d2a\n")
        f.write(".control\nset num_threads=1\n")
        f.write("save ena stba deta wakea env outp outn c10 c11 c12 c20 c21 c22 lpa hla\n")
        # set tmax to 1 us: the noise sources' 1 ns breakpoints set the step through the record
        f.write(f"tran 5n {t_stop:.6e} 0 1u\n")
        f.write("linearize ena stba deta wakea env outp outn c10 c11 c12 c20 c21 c22 lpa hla\n")
        f.write("set wr_singlescale\nset wr_vecnames\n")
        f.write(f"wrdata {d}/record.txt ena stba deta wakea env outp outn c10 c11 c12 c20 c21 c22 lpa hla\n")
        f.write("echo \"ook: record done\"\n.endc\n.end\n")
    return {"t0": t0, "slot0": slot0, "bits": bits, "t_stop": t_stop, "t_cs": t_cs, "vpk": vpk,
            "codes": (tune1, tune2), "mode": mode}


# find a waveform's rising and falling crossings of a level
def edges(t, v, lvl):
    up, dn = [], []
    for k in range(1, len(v)):
        if v[k - 1] < lvl <= v[k]:
            up.append(t[k - 1] + (t[k] - t[k - 1]) * (lvl - v[k - 1]) / (v[k] - v[k - 1]))
        elif v[k - 1] >= lvl > v[k]:
            dn.append(t[k - 1] + (t[k] - t[k - 1]) * (v[k - 1] - lvl) / (v[k - 1] - v[k]))
    return up, dn


# read the record: decisions, errors, mode pins, wake and the noise at the load
def read_record(d, info, vdd):
    # find en's windows, the strobes and wake's rises; fail on fewer than 64
    tab = mb.read_table(os.path.join(d, "record.txt"))
    t = tab["time"]
    en_up, en_dn = edges(t, tab["ena"], vdd / 2)
    st_up, st_dn = edges(t, tab["stba"], 0.5)
    wk_up, _ = edges(t, tab["wakea"], 0.5)
    if len(en_up) < 64 or len(st_up) < 64 or len(en_dn) < 64:
        raise mb.BenchError(f"kt_ctrl gave {len(en_up)} en windows and {len(st_up)} strobes, not 64")
    # check the bench's estimate of en's first rise
    if abs(en_up[0] - info["t0"]) > EN_EST_TOL:
        raise mb.BenchError(f"en first rose at {en_up[0]*1e9:.0f} ns, not within {EN_EST_TOL*1e9:.0f} ns "
                            f"of the bench's estimate ({info['t0']*1e9:.0f} ns): the transmitter's "
                            f"phase is not held within its tolerance")
    # take the transmitter's phase met: its first slot's start against 250 ns before en's first rise
    tx_phase = info["slot0"] - (en_up[0] - 0.25 * BIT_S)
    if abs(tx_phase) > TX_TOL:
        raise mb.BenchError(f"the transmitter's phase {tx_phase*1e9:.0f} ns lies outside +-{TX_TOL*1e9:.0f} ns")
    # check kt_ctrl's mode pins from en's first rise to the record's end: each must hold
    # the mode's level at every sample (lp high in low-power mode, low in normal; hl low)
    pins = {}
    for name, want in zip(("lp", "hl"), MODE_PINS[info["mode"]]):
        seen = [tab[name + "a"][i] for i, x in enumerate(t) if x >= en_up[0]]
        if not seen:
            raise mb.BenchError(f"no sample of kt_ctrl's {name} output after en's first rise")
        bad = [v for v in seen if (v > 0.5) != bool(want)]
        if bad:
            raise mb.BenchError(f"kt_ctrl's {name} output was {'low' if want else 'high'} in "
                                f"{len(bad)} of {len(seen)} samples of the {info['mode']}-mode record, "
                                f"which needs it {'high' if want else 'low'} (CTRL written "
                                f"0x{CTRL_RUN[info['mode']]:02x})")
        pins[name] = want
    # read the codes that kt_ctrl holds
    codes = []
    for g in (("c10", "c11", "c12"), ("c20", "c21", "c22")):
        codes.append(sum((1 << i) for i, n in enumerate(g) if tab[n][-1] > 0.5))
    # read the decision after each strobe and the envelope at it
    dec, env1, env0 = [], [], []
    for k in range(64):
        ts = st_up[k]
        # read the latched decision 20 ns after strobe's rising edge (the latch's 1 ns delay and more)
        j = next(i for i, x in enumerate(t) if x >= ts + 20e-9)
        dec.append(1 if tab["deta"][j] > 0.5 else 0)
        je = next(i for i, x in enumerate(t) if x >= ts)
        (env1 if info["bits"][k] else env0).append(tab["env"][je])
    # measure the noise that reached the load: rms of v_out on the 5 ns grid over the last 100 ns
    # of each 0 bit's window, 250-350 ns (the model fully on, no tone)
    acc, cnt = 0.0, 0
    for k in range(64):
        if info["bits"][k]:
            continue
        for i, x in enumerate(t):
            if en_up[k] + (WINDOW * CLK_PERIOD - 100e-9) <= x <= en_up[k] + WINDOW * CLK_PERIOD:
                v = tab["outp"][i] - tab["outn"][i]
                acc += v * v
                cnt += 1
    if cnt < 100:
        raise mb.BenchError("too few noise samples in the record's 0 bits")
    # count the bit errors; check that the one rise of wake came after the 64th strobe
    errors = sum(1 for a, b in zip(dec, info["bits"]) if a != b)
    at_end = 1 if (len(wk_up) == 1 and st_up[63] < wk_up[0] < st_up[63] + BIT_S) else 0
    # return the figures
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
        "tx_phase_ns": tx_phase * 1e9,
        "lp_pin": pins["lp"], "hl_pin": pins["hl"],
    }


# refer the chain's noise to the source and size the nI, nQ sources
def noise_setup(r):
    """Source-referred noise density and the sigma of each nI, nQ source."""
    s_in = (r["chain"]["chain_onoise_v_rthz"] / r["a9"]) ** 2 + 4 * mb.K_BOLTZ * 290 * 100
    sig_side = math.sqrt((s_in / 2) / TS_NOISE)
    return s_in, sig_side


# size the detector's nI, nQ sources
def det_sigma():
    """The sigma of each of the detector's nI, nQ sources: its density at the carrier is sigma^2 T."""
    return DET_EN / math.sqrt(TS_NOISE)


# name the detector and the slicer that the bench assumes
def detector_words():
    return (f"detector (bench part): input noise {DET_EN*1e9:g} nV/rtHz ({det_sigma()*1e3:.2f} mV rms), "
            f"input offset {DET_VOS*1e3:g} mV; slicer {SLICER_V*1e3:g} mV")


# run one record in its own folder; check the codes that kt_ctrl holds
def record(root, d, r, vvp, vdd, dbm, sig_side):
    os.makedirs(d, exist_ok=True)
    # copy kt_ctrl's compiled bench into the record's folder (the sweep's records each
    # have one), which the deck names without a path
    if os.path.abspath(os.path.dirname(vvp)) != os.path.abspath(d):
        shutil.copyfile(vvp, os.path.join(d, os.path.basename(vvp)))
    # write the deck
    deck = os.path.join(d, "record.sp")
    info = record_deck(deck, r, vvp, vdd, dbm, sig_side, d)
    # run in the record's folder, where kt_ctrl's compiled bench is named from (above)
    text = mb.run_ngspice(deck, os.path.join(d, "record.log"), d)
    if "ook: record done" not in text:
        raise mb.BenchError(f"the record at {dbm} dBm did not finish; see {d}/record.log")
    # read the record; fail if kt_ctrl holds other codes than those written
    res = read_record(d, info, vdd)
    if tuple(res["codes"]) != info["codes"]:
        raise mb.BenchError(f"kt_ctrl holds codes {res['codes']}, written {info['codes']}")
    return res


# run the record at the mode's level, then the sweep if asked
def main():
    # read the sweep switch, the mode and its level, the run folder and the supply
    sweep = "--sweep" in sys.argv[1:] or os.environ.get("KT_OOK_SWEEP") == "1"
    mode = mb.mode_from_args(sys.argv[1:])
    if mode not in LEVEL_DBM:
        raise mb.BenchError(f"the record runs in normal and low-power mode, not in {mode}")
    level = LEVEL_DBM[mode]
    root = os.getcwd()
    d = mb.need_env("SIGNOFF_DIR")
    vdd = float(mb.need_env("SIGNOFF_VDD"))
    # print the mode first, so that the log names the record's mode
    print(f"ook: record in {mb.MODE_WORDS[mode]}, CTRL 0x{CTRL_RUN[mode]:02x}, {level:g} dBm")
    # fit the model, compile kt_ctrl and set up the noise
    r = mb.fit_corner(root, d, vdd, mode)
    vvp = compile_ctrl(root, d)
    s_in, sig_side = noise_setup(r)
    # run the model's AC
    fm, gm = mb.model_ac(root, d, r["osdi"], r["p"], vdd)
    df = fm[1] - fm[0]
    # sum the chain's noise at the load (for the record's check against the measured rms;
    # the slicer's threshold does not use it)
    sig_out = math.sqrt(sum(s_in * 10 ** (g / 10) * df for g in gm))
    # run the record
    res = record(root, d, r, vvp, vdd, level, sig_side)
    # print the figures
    print(f"ook: {detector_words()}")
    out = [("model_gain_db", gm[mb.index_of(fm, mb.F_MID)]),
           ("tau_ns", r["p"]["tau"] * 1e9),
           ("noise_in_nv_rthz", math.sqrt(s_in) * 1e9),
           ("noise_out_mv_rms", sig_out * 1e3),
           ("noise_out_meas_mv_rms", res["noise_out_meas_mv_rms"]),
           ("det_noise_nv_rthz", DET_EN * 1e9), ("det_noise_mv_rms", det_sigma() * 1e3),
           ("det_offset_mv", DET_VOS * 1e3), ("slicer_mv", SLICER_V * 1e3),
           ("tx_phase_ns", res["tx_phase_ns"]), ("tx_tolerance_ns", TX_TOL * 1e9),
           ("level_dbm", level),
           ("env_one_mv_min", res["env_one_mv_min"]), ("env_zero_mv_max", res["env_zero_mv_max"]),
           ("en_window_ns", res["en_window_ns"]), ("strobe_ns", res["strobe_ns"]),
           ("bit_period_ns", res["bit_period_ns"]),
           ("lp_pin", res["lp_pin"]), ("hl_pin", res["hl_pin"]),
           ("wake_rises", res["wake_rises"]), ("wake_at_end", res["wake_at_end"]),
           ("bit_errors", res["bit_errors"])]
    for k, v in out:
        print(f"{k} = {v:.6g}")
    # stop here unless sweeping
    if not sweep:
        return
    # run the record at 8 lower levels, 2 dB apart, OOK_JOBS at a time
    levels = [level - 2 * k for k in range(1, 9)]

    def one(lv):
        return lv, record(root, os.path.join(d, f"sweep_{-lv:g}"), r, vvp, vdd, lv, sig_side)

    lowest = level if res["bit_errors"] == 0 else None
    with concurrent.futures.ThreadPoolExecutor(max_workers=int(os.environ.get("OOK_JOBS", "3"))) as ex:
        results = dict(ex.map(one, levels))
    # label the lines "model, tt" in normal mode, as before the modes (doc/make_datasheet.py
    # reads them), and name the mode otherwise
    tag = "model, tt" if mode == "normal" else f"model, tt, {mode} mode"
    for lv in levels:
        e = results[lv]["bit_errors"]
        print(f"ook sweep ({tag}): {lv:g} dBm: {e} bit errors, "
              f"wake {'at the end' if results[lv]['wake_at_end'] else 'not at the end'}")
    # find the lowest level of the unbroken run of error-free levels from the record's level down
    for lv in levels if lowest is not None else []:
        if results[lv]["bit_errors"] != 0:
            break
        lowest = lv
    # print it, or why there is none
    if lowest is None:
        print(f"ook sweep ({tag}): bit errors already at {level:g} dBm, {detector_words()}")
    elif lowest == levels[-1]:
        print(f"ook sweep ({tag}): no bit error down to {lowest:g} dBm, the sweep's "
              f"last level, {detector_words()}")
    else:
        print(f"lowest_level_dbm = {lowest:g}")
        print(f"ook sweep ({tag}): lowest level with no bit error {lowest:g} dBm, "
              f"{detector_words()}")


# run the bench; a failed step prints no figure and exits non-zero
if __name__ == "__main__":
    try:
        main()
    except mb.BenchError as e:
        print(f"ook: {e}; no figures", file=sys.stderr)
        sys.exit(1)
