# kowtune

kowtune is a duty-cycled 900 MHz RF gain block on SKY130 (1.8 V devices) for
the wake-up receiver of a wireless sensor chip: 30 dB or more across a
maximally flat 860-940 MHz passband, full gain within 300 ns of enable, and
almost nothing drawn when off. It is a fully differential chain of two
stagger-tuned cascode stages (poles 850 and 948 MHz) whose tanks are
Q-enhanced by cross-coupled negative-gm cells, with a bias generator with
enable and a source-follower buffer driving the detector load. Two mode pins,
driven by kt_ctrl, go past the specification: low power (lp: the stage tails
and the buffer's sinks at about half, 9.6 mW against 17.3 mW at tt, for 7 dB of
gain) and high linearity (hl: kt_atten, an NMOS shunt across the input pins, a
19 dB step, with the neg-gm cells off: IIP3 -4 dBm at 15 dB of gain). Both stages,
each with its negative-gm cell and tuning bank, are drawn by one Magic script
to resistance and current-density budgets, signed off extracted R+C on their
own and extracted in the chain. A Verilog-A model (OpenVAF), fitted to the chain at each corner,
carries a 64-bit on-off keyed record with the control logic kt_ctrl
(SystemVerilog: serial code write, duty cycle, pattern match and wake-up),
which is synthesised and routed on sky130hd by the kit's OpenROAD flow. The
datasheet is doc/datasheet.md.

```
 iref  en  lp  hl         iq1                         iq2
  |    |   |   |           |                           |
 [kt_bias]--nb1,nl,ncas,vg,eng---------nb2,nl,ncas,vg,eng-----------nbuf----+
                           v                           v                    v
 inp ==+==Cc==> [kt_stage1: pair+cascode | bank3 t1 | neggm] ==Cc==> [kt_stage2 ...t2...] ==> [kt_buffer] ==> outp,outn
 inn ==+        tank 1: 2 x kt_coil 15 nH, Q 8, to vdd             tank 2: 2 x kt_coil           load 150 fF || 20 kohm /side to vss
       |
 [kt_atten: NMOS shunt across inp-inn, on with hl]
```

## Results

Each figure after its own corner's trim search. **Extracted**: both stages drawn
(layout/kt_stage.tcl) and extracted afresh by signoff, capacitance only, each
transistor's parallel fingers as one device (make chain-netlist: Magic's
extraction through layout/merge_fingers.py; signoff matches it with the
schematic), kt_bias, kt_atten and kt_buffer from their schematics; from `signoff run
signoff/kowtune.toml` as `make test` runs it in `bash .ci/run` on a clean clone
of commit 0799e27 (2026-12-25; the runs of 28f8b5b and 1b4cab2 gave every figure the same to
the last digit). **Model**: the Verilog-A model fitted by the
model bench to that chain, at each corner, in the same run. signoff's own table
writes "schematic" on these rows because three blocks are not drawn; its run notes
name kt_bias, kt_atten and kt_buffer as the blocks simulated from SPICE. Normal
mode (lp and hl low) unless a row names a mode.

| row | limit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gain at 900 MHz | >= 30 dB | extracted | 41.4 | 37.6 | 40.5 | 42.2 | 40.3 |
| passband drop 860-940 MHz | <= 3 dB | extracted | 0.30 | 0.41 | 0.44 | 0.54 | 0.67 |
| noise figure at 900 MHz | <= 6 dB | extracted | 4.00 | 5.00 | 3.24 | 3.06 | 4.39 |
| wake-up time | <= 300 ns | extracted | 202 | 229 | 238 | 158 | 157 |
| oscillation 1 us after enable, full-scale neg-gm | <= 1 mV | extracted | 3.5e-5 | 1.2e-4 | 1.8e-4 | 5.9e-7 | 1.4e-6 |
| the same, worst of 10 mismatch samples | <= 1 mV | extracted | 4.9e-5 | 1.8e-4 | 3.3e-4 | 1.2e-6 | 2.0e-6 |
| neg-gm limit: the same at 10 x IQ_MAX, codes 0 (project row) | <= 1 mV | extracted | 3.5e-5 | 1.2e-4 | 1.8e-4 | 5.8e-7 | 1.4e-6 |
| coil window: runs B and C at ff_cold, coils at 9.0 ohm (Q 9.4; project row) | <= 1 mV | extracted | | | | 4.8e-7 | |
| enabled power | <= 20 mW | extracted | 17.3 | | | | |
| disabled current, references left on | <= 2 uA | extracted | | | | | 0.34 |
| model gain error at 900 MHz (fitted at each corner) | <= 1 dB | model | 0.10 | 0.06 | 0.09 | 0.12 | 0.13 |
| on-off keyed record, 64 bits at -70 dBm, kt_ctrl in the loop (en 350 ns, strobe at 300 ns) | 0 bits | model | 0 (wake once, at the end) | | | | |
| lowest level with no bit error (`make ook`, outside CI; detector: 20 nV/rtHz, 5 mV offset, 10 mV threshold) | | model | -74 dBm | | | | |
| kt_ctrl bench: failed checks / unknown outputs after reset (733 checks) | 0 / 0 | RTL (Icarus) | 0 / 0 | | | | |
| kt_ctrl routed: setup / hold slack, worst of ss 1.60 V -40 C and ff 1.95 V -40 C, 5 % derate | >= 0 ns | routed (OpenROAD) | 32.03 / 0.089 | | | | |
| kt_ctrl routed: DRC violations | 0 | routed (OpenROAD) | 0 | | | | |
| stretch: gain | >= 35 dB | extracted | 41.4 | 37.6 | 40.5 | 42.2 | 40.3 |
| stretch: IIP3 | >= -25 dBm | extracted | -48.2 (missed) | | | | |
| stretch: ripple | <= 1 dB | extracted | 0.30 | 0.41 | 0.44 | 0.54 | 0.67 |

Codes chosen (tune1/tune2), extracted: 2/3 at tt, 1/1 at ss_hot and ss_cold,
4/5 at ff_cold, 5/6 at ff_hot: every corner keeps a spare code at each end of
both banks. In-chain poles 838-856 MHz (stage 1) and 940-961 MHz (stage 2),
Q1 10.5-11.1 (10.1 at ff_hot, iq1 19.8 of 20 uA) and Q2 11.0. IIP3 at tt: IM3
slope 2.95 between -85 and -75 dBm tones. The lowest level: `make ook` (tt,
the model fitted to the chain with both stages extracted; below).

### Modes

Two CMOS pins, each a bit of kt_ctrl's CTRL register (bit 2 lp, bit 3 hl),
set the mode (architecture, "Modes"). **Low power** (lp high): kt_bias switches
off half of each copy that feeds the stage tails and the buffer's sinks (the
halves sit behind one PMOS switch, XLP), so both run at about half; the neg-gm
limiters read a line of their own, nl, which lp leaves alone, so the limit
does not move and the trim search still reaches the designed Q. **High
linearity** (hl high): kt_atten's 64 um NMOS shunt across inp-inn (12 ohm at
tt, a 19 dB step against the 100 ohm source) and the neg-gm cells held off
(kt_bias's eng, the stages' enable to kt_neggm, is en held low while hl is
high); the trim search then chooses the codes alone against a 10 dB gain
target. Each mode's benches are thin decks that run the normal deck with the
fixture's mode pin high (benches/ac_lp.sp and the like), and its rows are the
project's own, extracted as the specification's are, from the same run as the
table above:

| row (project's own) | limit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| low power: gain at 900 MHz | >= 30 dB | extracted | 34.3 | 33.4 | 33.6 | 34.6 | 33.4 |
| low power: passband drop | <= 3 dB | extracted | 0.33 | 0.46 | 0.43 | 0.63 | 0.54 |
| low power: tank 1's Q after the search (the limit held) | >= 10.3 | extracted | 11.1 | 11.2 | 10.5 | 10.5 | 10.9 |
| low power: noise figure | <= 7 dB | extracted | 5.12 | 6.14 | 4.23 | 4.06 | 5.57 |
| low power: wake-up time | <= 300 ns | extracted | 183 | 213 | 222 | 137 | 137 |
| low power: oscillation, full-scale neg-gm, tuned codes and codes 0 | <= 1 mV | extracted | 2.1e-4 | 1.9e-4 | 1.4e-4 | 1.6e-4 | 4.1e-7 |
| low power: the same, worst of 10 mismatch samples | <= 1 mV | extracted | | | | 1.9e-4 | |
| low power: neg-gm limit, 10 x IQ_MAX, codes 0 | <= 1 mV | extracted | 2.1e-4 | 1.9e-4 | 1.3e-4 | 1.6e-4 | 4.0e-7 |
| low power: enabled power | <= 10 mW | extracted | 9.63 | | | | |
| low power: model gain error at 900 MHz | <= 1 dB | model | 0.05 | 0.03 | 0.05 | 0.07 | 0.05 |
| low power: 64-bit record at -64 dBm, kt_ctrl in the loop | 0 bits | model | 0 | | | | |
| high linearity: gain at 900 MHz | >= 10 dB | extracted | 15.1 | 16.1 | 16.5 | 14.8 | 15.7 |
| high linearity: passband drop | <= 3 dB | extracted | 0.87 | 0.84 | 0.83 | 0.64 | 0.63 |
| high linearity: loss from the source to the input pins (kt_atten's step) | >= 15 dB | extracted | 19.5 | 16.9 | 19.5 | 22.8 | 19.4 |
| high linearity: IIP3 (IM3 slope 3.16 from -35 dBm) | >= -25 dBm | extracted | -4.05 | | | | |
| high linearity: oscillation, iq at full scale, tuned codes and codes 0 | <= 1 mV | extracted | 3.5e-5 | 1.2e-4 | 1.8e-4 | 5.8e-7 | 1.4e-6 |
| high linearity: enabled power | <= 20 mW | extracted | 17.0 | | | | |
| high linearity: model gain error at 900 MHz | <= 1 dB | model | 0.03 | | | | |

The modes side by side (tt, and the worst corner where a row holds more):

| | normal | low power | high linearity |
|---|---|---|---|
| gain at 900 MHz, tt / worst (extracted) | 41.4 / 37.6 dB | 34.3 / 33.4 dB | 15.1 / 14.8 dB |
| passband drop, worst (extracted) | 0.67 dB | 0.63 dB | 0.87 dB |
| noise figure, tt / worst (extracted) | 4.00 / 5.00 dB | 5.12 / 6.14 dB | no row |
| IIP3 at tt (extracted) | -48.2 dBm (stretch row, missed) | no row | -4.05 dBm |
| wake-up, tt / worst (extracted) | 202 / 238 ns | 183 / 222 ns | 204 ns at tt (the model bench's chain run; no row) |
| enabled power at tt (extracted) | 17.3 mW | 9.63 mW | 17.0 mW |
| energy per bit at tt, 350 ns of 1 us (the model bench's chain run, extracted) | 3.98 nJ | 2.40 nJ | 3.89 nJ |
| record: level with 0 of 64 bits wrong (model, tt) | -70 dBm | -64 dBm | no record |
| lowest level with no bit error (`make ook`, model, tt; the record's detector) | -74 dBm | -68 dBm | not run |

Low power gives up 4.1-7.6 dB of gain and 1.0-1.2 dB of noise figure over the
corners for 7.7 mW at tt; with the record's fixed detector the lowest level
with no bit error rises from -74 to -68 dBm (`make ook`, both modes). The
low-power noise-figure row is 7 dB, 1 dB over the specification's 6 dB: the
review's estimate put the rise at about 1.5 dB for half the stage-1 current, so
that 6 dB at ss_hot and 10 mW at tt exclude each other (design review LP1); as
built it reaches 6.14 dB at ss_hot. The energy per bit is taken over
the window that the records program (WINDOW 7, STROBE 6: en 350 ns, strobe
at 300 ns, after the slowest corner's 238 ns wake-up; kt_ctrl's reset values
keep 400 and 350 ns). The datasheet carries the same table from the run.

### The drawn stages

One script, layout/kt_stage.tcl, draws both stages (KT_STAGE=1 or 2), every
size read from the stage's cell, and sums each budgeted path's resistance from
the drawn geometry and the kit's sheet and cut values, checking each DC strap
and via array against the kit's current density at ff_hot (tails 7.0 and 3.8
mA, no duty-cycle credit); it stops on any miss. `make layout` (inside `make
test`) prints:

| budget (architecture, "Beyond the specification") | stage 1 | stage 2 | budget |
|---|---|---|---|
| tail return to a vss port (band with a port at each end) | 0.49 ohm | 0.58 ohm | <= 1 ohm |
| coupling caps to the pair's gates, a side (poly and its contact included) | 3.64 / 3.64 ohm | 44.1 / 44.1 ohm | <= 5 ohm (stage 2: 84 ohm, a tenth of tank 1's 841 ohm) |
| gp against gn | 0.1 % | 0.0 % | <= 10 % |
| bank bits 0 / 1 / 2, a plates to b plates less the switch | 4.79 / 4.70 / 3.94 ohm | 4.57 / 4.67 / 4.06 ohm | <= 5 ohm |
| tank band, cascode drains to the coil port | 0.80 ohm | 0.91 ohm | <= 2 ohm |

Each stage alone, extracted R+C (`signoff run signoff/kt_stage1.toml` and
`signoff/kt_stage2.toml` in the same CI run, SIGNOFF PASS each: DRC zero in
KLayout and Magic, LVS match, the planted layout fault caught by LVS), with its
coils, codes 3 and iq at 10 uA; C only from the same decks on the same layout
(`signoff sim`, a copy of the configuration set to "c"):

| row (project's own) | limit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| stage 1 gain at its pole | >= 22 dB | extracted R+C | 24.76 | 22.30 | 24.60 | 27.82 | 25.52 |
| | | extracted C only | 25.90 | 23.41 | 25.84 | 29.10 | 26.58 |
| stage 1 noise figure from the 100 ohm source | <= 5.5 dB | extracted R+C | 4.32 | 5.31 | 3.54 | 3.37 | 4.71 |
| | | extracted C only | 3.92 | 4.89 | 3.18 | 2.99 | 4.28 |
| stage 2 gain at its pole | >= 19 dB | extracted R+C | 21.76 | 19.39 | 21.38 | 23.80 | 21.16 |
| | | extracted C only | 23.00 | 20.56 | 22.68 | 25.23 | 22.34 |

Stage 1 as drawn at b6d3961 (the previous script), R+C, fails both of its rows:
23.5 / 21.5 / 23.5 / 24.9 / 22.5 dB and 5.46 / 6.28 / 4.54 / 4.72 / 6.45 dB
(same deck and corners). The R+C loss left in the redrawn stages is over the
architecture's goal (0.5 dB of gain, 0.3 dB of noise figure); where it lies in
stage 1 (tt, each net's resistors scaled to a thousandth in turn): the bank's
a/b nets 0.54 dB, vss 0.29 dB, cs/cp/cn 0.27 dB, tank 0.13 dB; noise figure:
the gate nets 0.20 dB. It stands on signoff/pending with three attempts.

![stage 1 as drawn](doc/kt_stage1_layout.png) ![stage 2 as drawn](doc/kt_stage2_layout.png)

### The chain R+C beside C only (make rc, outside CI)

The chain's ac and noise benches with both stages extracted R+C (`make rc` on 39b7cc0,
2026-12-25 17:15 UTC, benches/rc.sh, normal mode), held at the codes and iq that the C-only trim
search chose at each corner, beside the same benches as the sign-off run takes them (C
only, fingers merged, each its own trim; the same figures as the CI run). A trim
search on the R+C chain (about 25 operating points of minutes each) would raise iq where
the wiring took Q away, so the R+C figures bound the wiring's cost from above. Every
binding row of these benches is met R+C: gain 36.0-40.5 dB (limit 30), passband drop
0.33-0.60 dB (limit 3), noise figure 3.41-5.41 dB (limit 6).

| corner | codes, iq1/iq2 (uA) | gain_900 C only (dB) | gain_900 R+C (dB) | R+C - C | NF C only (dB) | NF R+C (dB) | R+C - C |
|---|---|---|---|---|---|---|---|
| tt | 2/3, 16.406/11.094 | 41.41 | 39.66 | -1.75 | 4.00 | 4.39 | +0.39 |
| ss_hot | 1/1, 16.719/11.719 | 37.55 | 35.99 | -1.57 | 5.00 | 5.41 | +0.41 |
| ss_cold | 1/1, 12.344/8.5938 | 40.50 | 38.73 | -1.77 | 3.24 | 3.60 | +0.35 |
| ff_cold | 4/5, 11.719/8.9062 | 42.23 | 40.45 | -1.77 | 3.06 | 3.41 | +0.35 |
| ff_hot | 5/6, 19.844/17.656 | 40.31 | 38.56 | -1.75 | 4.39 | 4.82 | +0.43 |

R+C lies 1.6-1.8 dB of gain and 0.35-0.43 dB of noise figure from C only, past the
architecture's 0.5 dB and 0.3 dB: a departure, with its causes above (the bank's a/b
nets, vss, the pair's cs/cp/cn, the tank; the gate nets for noise), on
signoff/pending. The transient benches (wake, osc) were not run R+C.

Crossings (`make crossings`, outside CI) were run on the previous drawing of
stage 1 with stage 2 from its schematic and are not rerun here: their table and
findings (design notes, "Corners closed at the crossings") are of that chain.

CI: `bash .ci/run` took 1317 s (22.0 min) wall and 108 CPU-min (user 6333 s, system 175 s)
for 28f8b5b on this 8-core machine with an empty HOME, in a clean clone under
/tmp/ciRun.W55ylnEF (a path with capitals: design notes, failure 35), nothing else running
(`make test`: the layout and the chain's netlists, then `signoff run` on kt_stage1.toml,
387 s of it its R+C stage bench; kt_stage2.toml, 12 s; and kowtune.toml, its 36 rows 589 s
and its ten faults 310 s, with the model, the record, kt_ctrl's bench and its flow), SIGNOFF
PASS from all three. The modes added nine mode benches, three command benches and two faults;
they were paid for by shorter runs where the figures do not move: the wake bench runs 1.02 us
at a 40 ps step (was 2.02 us at 25 ps: 27-30 CPU-s a corner against 67-75, the settled gain
within 0.04 dB and the wake-up within 0.4 ns), the osc bench's runs end at 1.22 us (was
1.52 us: 46-55 CPU-s a corner against 59-64, the mismatch samples at ff_cold 397 CPU-s
against 474), high linearity's osc bench leaves out run C, and the neg-gm limiter fault no
longer redraws the stages. Before the modes, 6eb2326 took 1557 s and 115 CPU-min. On a 2-core
machine the 108 CPU-min would take about 55 of the 120 minutes allowed. Two more clean-clone runs gave SIGNOFF
PASS from all three and every figure of values.csv the same to the last digit: 1b4cab2
(28f8b5b plus documentation), 1266 s (21.1 min) wall, 109 CPU-min; and 0799e27 (cell comments
on the operating points), 1277 s (21.3 min) wall, 105 CPU-min (user 6099 s, system 177 s),
under /tmp/tmp.KAKR9KDYzh, the run the datasheet is made from.

## Tools

The project needs `signoff`, the sign-off tool of this workplace: it judges
the specification's rows (signoff/kowtune.limits.toml, an equal copy of the
locked limits) on the project's cells, layout and benches. Only a run that
ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed
stands on signoff/pending. Also ngspice 45, Magic (the layout script and
extraction), OpenVAF (the model), Icarus Verilog (kt_ctrl's bench, and
kt_ctrl inside the record through ngspice's d_cosim), Yosys and OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME (kt_ctrl's flow), python3 (the model and
record benches) and the sky130A kit under $PDK_ROOT; `make datasheet`
installs matplotlib into a venv under build/.

## Use

    make typ            # whole chain, schematic, tt: ac, noise and wake figures (MODE=lp: low power; MODE=hl: ac and iip3)
    make layout pex     # both stages drawn (GDS, resistance budgets); stage 1's DRC, LVS, extraction and wiring capacitance
    make rc             # the chain's ac and noise with both stages extracted R+C, beside C only (outside CI)
    make corners        # gain, passband, noise figure, wake-up at each corner, and the mismatch row (both stages extracted; MODE=lp|hl)
    make model          # fit the Verilog-A model to the chain at each corner in each mode (hl at tt), print the fit and its errors
    make ook            # 64-bit on-off keyed record on the model fitted at tt, then the level sweep, in normal and low-power mode
    make ctrl           # kt_ctrl's self-checking bench (Icarus)
    make flow           # kt_ctrl through the kit's stock OpenROAD flow: slack at both corners, violations
    make datasheet      # doc/datasheet.md and its plots, from the last make test and make rc
    make test           # make layout and chain-netlist, signoff run on the three configurations, then signoff/pending

`make typ TUNE1=3 TUNE2=5` holds the tank codes (0 to 7) and `IQ1=`/`IQ2=`
hold the neg-gm currents in uA (0 to IQ_MAX = 20 uA); otherwise the trim
search chooses them. `make tune` prints the codes chosen at each corner,
`make iip3` the two-tone IIP3 at tt, `make crossings` the crossing corners
(outside CI), `make layout-png` the pictures above. Both stages hold all
four (`make typ TUNE1=2 TUNE2=3 IQ1=16.4 IQ2=11.1`) and the trim search makes
one AC run. `MODE=lp` or `MODE=hl` runs make typ, make corners and make model in
that mode (make model runs all three unless MODE is given). A code outside 0..7,
an iq above IQ_MAX, an unknown corner (`CORNER=`) or mode (`MODE=`) stops make
with an error before anything runs.

## Layout of the project

- cells/: one block a file, hand-written SPICE (kt_bias, kt_atten, kt_stage1,
  kt_stage2, kt_neggm, kt_buffer, kt_coil, and the top kowtune.spice)
- layout/: kt_stage.tcl (Magic, the kit's device generators, placed and
  wired by the script; the stage as its parameter, KT_STAGE=1 or 2) and
  kt_stage_png.py (the pictures)
- benches/: plain ngspice decks (ac, noise, wake, osc, osc_coil, power, iip3,
  stage1, stage2; the modes' thin decks ac_lp, noise_lp, wake_lp, osc_lp,
  power_lp, ac_hl, iip3_hl, osc_hl, power_hl, each a normal deck with a mode pin
  high),
  the shared fixture and the trim search (tune.ctl, tune_run.ctl)
- signoff/: kowtune.toml (the chain), kt_stage1.toml and kt_stage2.toml (the
  drawn stages, R+C),
  crossings.toml (outside CI), the limits copy and the pending list
- model/: kt_model.va, the Verilog-A model (compiled into build/ by the
  benches, never committed)
- rtl/: kt_ctrl.sv, the control logic; tb/: its self-checking bench
- flow/: kt_ctrl's OpenROAD flow (run.sh, config.mk, kt_ctrl.sdc)
- benches/ also: the command benches model.py (the fit), ook.py (the
  record; kt_ctrl_cosim.sv wraps kt_ctrl for d_cosim), ctrl.sh and flow.sh
- tests/faults/: planted faults, applied by signoff to a copy
- doc/: design notes (design-notes.md), the review table (design_review.rst),
  the datasheet with its generator and plots, and the layout pictures
