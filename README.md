# kowtune

kowtune is a duty-cycled 900 MHz RF gain block on SKY130 (1.8 V devices) for
the wake-up receiver of a wireless sensor chip: 30 dB or more across a
maximally flat 860-940 MHz passband, full gain within 300 ns of enable, and
almost nothing drawn when off. It is a fully differential chain of two
stagger-tuned cascode stages (poles 850 and 948 MHz) whose tanks are
Q-enhanced by cross-coupled negative-gm cells, with a bias generator with
enable and a source-follower buffer driving the detector load. Both stages,
each with its negative-gm cell and tuning bank, are drawn by one Magic script
to resistance and current-density budgets, signed off extracted R+C on their
own and extracted in the chain. A Verilog-A model (OpenVAF), fitted to the chain at each corner,
carries a 64-bit on-off keyed record with the control logic kt_ctrl
(SystemVerilog: serial code write, duty cycle, pattern match and wake-up),
which is synthesised and routed on sky130hd by the kit's OpenROAD flow. The
datasheet is doc/datasheet.md.

```
 iref  en                 iq1                         iq2
  |    |                   |                           |
 [kt_bias]--nb1,ncas,vg----+--------nb2,ncas,vg--------+----nbuf----+
                           v                           v            v
 inp ==Cc==> [kt_stage1: pair+cascode | bank3 t1 | neggm] ==Cc==> [kt_stage2 ...t2...] ==> [kt_buffer] ==> outp,outn
 inn           tank 1: 2 x kt_coil 15 nH, Q 8, to vdd             tank 2: 2 x kt_coil           load 150 fF || 20 kohm /side to vss
```

## Results

Each figure after its own corner's trim search. **Extracted**: stage 1 drawn
(layout/kt_stage1.tcl) and extracted afresh by signoff (C only), the other
blocks from their schematics; from `signoff run signoff/kowtune.toml` as `make
test` runs it in `bash .ci/run` on a clean clone of commit da56d88
(2026-12-25; every transistor figure the same to the last digit as in the
runs of 05d0e1a and cde37a1). **Model**: the Verilog-A model fitted by the
model bench to the chain with the extracted stage 1, at each corner, in the
same run. signoff's own table writes "schematic" on these rows because
three blocks are not drawn; its run notes name kt_bias, kt_stage2 and
kt_buffer as the blocks simulated from SPICE, and the netlist it simulated for
kt_stage1 is the extraction. **Schematic**: every block from its schematic
(`signoff sim signoff/kowtune.toml ac noise wake --schematic` on the same cells);
stage 1's schematic has no wire loads (LVS compares it with the layout), and
its fixed tank capacitance is centred on the drawn tank, so the schematic's
ff corners run to the end of the bank: those figures are for comparison only.

| row | limit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gain at 900 MHz | >= 30 dB | extracted | 40.3 | 38.6 | 41.5 | 42.3 | 39.4 |
| | | schematic | 42.5 | 40.8 | 43.7 | 42.9 | 41.7 |
| passband drop 860-940 MHz | <= 3 dB | extracted | 0.59 | 0.51 | 0.55 | 0.40 | 0.87 |
| | | schematic | 0.50 | 0.51 | 0.53 | 1.28 | 1.90 |
| noise figure at 900 MHz | <= 6 dB | extracted | 3.73 | 4.58 | 2.94 | 3.10 | 4.67 |
| | | schematic | 3.67 | 4.50 | 2.89 | 3.06 | 4.61 |
| wake-up time | <= 300 ns | extracted | 193 | 218 | 221 | 143 | 148 |
| | | schematic | 188 | 212 | 215 | 138 | 143 |
| oscillation 1 us after enable, full-scale neg-gm | <= 1 mV | extracted | 3.0e-5 | 1.2e-4 | 1.9e-4 | 3.8e-7 | 9.8e-7 |
| the same, worst of 10 mismatch samples | <= 1 mV | extracted | 3.9e-5 | 1.6e-4 | 2.7e-4 | 6.1e-7 | 1.3e-6 |
| neg-gm limit: the same at 10 x IQ_MAX, codes 0 (project row) | <= 1 mV | extracted | 3.0e-5 | 1.2e-4 | 1.9e-4 | 3.7e-7 | 9.6e-7 |
| enabled power | <= 20 mW | extracted | 17.5 | | | | |
| disabled current, references left on | <= 2 uA | extracted | | | | | 0.33 |
| model gain error at 900 MHz (fitted at each corner) | <= 1 dB | model | 0.05 | 0.04 | 0.05 | 0.05 | 0.05 |
| the same, worst over 860-940 MHz (the bench's own figure) | | model | 0.12 | 0.10 | 0.11 | 0.10 | 0.12 |
| on-off keyed record, 64 bits at -70 dBm, kt_ctrl in the loop | 0 bits | model | 0 (wake once, at the end) | | | | |
| lowest level with no bit error (`make ook`, outside CI) | | model | -78 dBm | | | | |
| kt_ctrl bench: failed checks / unknown outputs after reset | 0 / 0 | RTL (Icarus) | 0 / 0 | | | | |
| kt_ctrl routed: setup / hold slack, worst of ss 1.60 V -40 C and ff 1.95 V -40 C, 5 % derate | >= 0 ns | routed (OpenROAD) | 35.57 / 0.131 | | | | |
| kt_ctrl routed: DRC violations | 0 | routed (OpenROAD) | 0 | | | | |
| stretch: gain | >= 35 dB | extracted | 40.3 | 38.6 | 41.5 | 42.3 | 39.4 |
| stretch: IIP3 | >= -25 dBm | extracted | -47.6 (missed) | | | | |
| stretch: ripple | <= 1 dB | extracted | 0.59 | 0.51 | 0.55 | 0.40 | 0.87 |

Codes chosen (tune1/tune2), extracted: 4/3 at tt, 2/1 at ss_hot and ss_cold,
6/6 at ff_cold and ff_hot: every corner keeps a spare code at each end of
the bank. In-chain poles 833-842 MHz (stage 1) and 943-952 MHz (stage 2),
Q1 10.5 (9.2 at ff_hot, where iq1 reaches IQ_MAX) and Q2 11.0. IIP3 at tt:
IM3 slope 2.96 between -85 and -75 dBm tones.

Stage 1 alone (`signoff run signoff/kt_stage1.toml`, SIGNOFF PASS in the same
CI run): DRC zero (KLayout and Magic), LVS match, gain at its pole with its
two coils and stage 2 as load 26.8 / 24.5 / 26.9 / 28.3 / 25.4 dB (tt,
ss_hot, ss_cold, ff_cold, ff_hot; limit 20 dB, the project's own), 18,909
um2; the planted layout fault is caught by LVS. Wiring (make pex): 153 fF on
each tank node, 247 fF on each gate node (193 fF of it across the coupling
capacitor).

![stage 1 as drawn](doc/kt_stage1_layout.png)

Crossings (`make crossings`, outside CI; extracted stage 1; ff at 1.62 V 85 C,
ss at 1.98 V -40 C, ff and ss with res/cap crossed): gain, passband, noise figure, wake-up, oscillation and off current met at all six; weakest x_ff_lowv_hot (ff, 1.62 V, 85 C, res/cap low): 36.3 dB, drop 1.00 dB, NF 5.19 dB; enabled power 21-23 mW at 1.98 V (the specification sets power at typical). Table and findings in doc/design-notes.md, "Corners closed at the crossings".

CI: `bash .ci/run` took 1717 s (28.6 min) for da56d88 1804 s (30.1 min) for f283956 and 1634 s (27.2 min) for be64435 (`make test`: the layout, both sign-off
runs with the model, the record, kt_ctrl's bench and its flow, and the pending list), on this
8-core machine with an empty HOME; `signoff run signoff/kowtune.toml` ended in SIGNOFF PASS each
time (da56d88: its rows 1012 s and its six faults 695 s). On the clean clones of f283956 and
be64435, after `make test`, `make model`, `make ook` and `make datasheet` ran (on f283956's: 1.5
min, 5.3 min and 10 s); doc/datasheet.md and its plots are from be64435's. The osc bench leaves out its limiter run (run C, for the
neg-gm limit row, which has no mismatch samples) in the 50 mismatch samples, which took the rows
from 1758 s (cde37a1) to 1012 s.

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

    make typ            # whole chain, schematic, tt: ac, noise and wake figures
    make layout pex     # both stages drawn (GDS, resistance budgets); stage 1's DRC, LVS, extraction and wiring capacitance
    make rc             # the chain's ac and noise with both stages extracted R+C, beside C only (outside CI)
    make corners        # gain, passband, noise figure, wake-up at each corner, and the mismatch row (extracted stage 1)
    make model          # fit the Verilog-A model to the chain at each corner, print the fit and its errors
    make ook            # 64-bit on-off keyed record on the model fitted at tt, then the level sweep
    make ctrl           # kt_ctrl's self-checking bench (Icarus)
    make flow           # kt_ctrl through the kit's stock OpenROAD flow: slack at both corners, violations
    make datasheet      # doc/datasheet.md and its plots, from the last make test
    make test           # make layout, signoff run on the three configurations, then signoff/pending

`make typ TUNE1=3 TUNE2=5` holds the tank codes (0 to 7) and `IQ1=`/`IQ2=`
hold the neg-gm currents in uA (0 to IQ_MAX = 20 uA); otherwise the trim
search chooses them. `make tune` prints the codes chosen at each corner,
`make iip3` the two-tone IIP3 at tt, `make crossings` the crossing corners
(outside CI), `make layout-png` the picture above. A code outside 0..7, an iq
above IQ_MAX or an unknown corner (`CORNER=`) stops make with an error before
anything runs.

## Layout of the project

- cells/: one block a file, hand-written SPICE (kt_bias, kt_stage1,
  kt_stage2, kt_neggm, kt_buffer, kt_coil, and the top kowtune.spice)
- layout/: kt_stage.tcl (Magic, the kit's device generators, placed and
  wired by the script; the stage as its parameter, KT_STAGE=1 or 2) and
  kt_stage_png.py (the pictures)
- benches/: plain ngspice decks (ac, noise, wake, osc, osc_coil, power, iip3,
  stage1, stage2),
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
