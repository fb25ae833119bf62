# kowtune

kowtune is a duty-cycled 900 MHz RF gain block on SKY130 (1.8 V devices) for
the wake-up receiver of a wireless sensor chip: 30 dB or more across a
maximally flat 860-940 MHz passband, full gain within 300 ns of enable, and
almost nothing drawn when off. It is a fully differential chain of two
stagger-tuned cascode stages (poles 850 and 948 MHz) whose tanks are
Q-enhanced by cross-coupled negative-gm cells, with a bias generator with
enable and a source-follower buffer driving the detector load. Two mode pins,
driven by kt_ctrl, go past the specification: low power (lp: the stage tails
and the buffer's sinks at about half, 9.7 mW against 17.3 mW at tt, for 7 dB of
gain) and high linearity (hl: kt_atten, an NMOS shunt across the input pins, a
19 dB step, with the neg-gm cells off: IIP3 -2.6 dBm at 14 dB of gain). Every block
but the four coils is drawn, each by a short Magic script with the kit's device
generators, to resistance and current-density budgets, and signed off extracted R+C
on its own; the blocks are placed and wired as one macro, kt_core, which the chain
simulates extracted. A Verilog-A model (OpenVAF), fitted to the chain at each corner,
carries a 64-bit on-off keyed record with the control logic kt_ctrl
(SystemVerilog: serial code write, duty cycle, pattern match and wake-up),
which is synthesised and routed on sky130hd by the kit's OpenROAD flow. The
datasheet is doc/datasheet.md.

```
                 kt_core (drawn: layout/kt_core.tcl)                       coil ports tp1 tn1 tp2 tn2, vdd (top edge)
 iref  en  lp  hl         iq1                         iq2                        |
  |    |   |   |           |                           |                         v
 [kt_bias]--nb1,nl,ncas,vg,eng---------nb2,nl,ncas,vg,eng-----------nbuf----+    4 x kt_coil 15 nH, Q 8, to vdd
                           v                           v                    v
 inp ==+==Cc==> [kt_stage1: pair+cascode | bank3 t1 | neggm] ==Cc==> [kt_stage2 ...t2...] ==> [kt_buffer] ==> outp,outn
 inn ==+        tank 1 (tp1, tn1)                                   tank 2 (tp2, tn2)          load 150 fF || 20 kohm /side to vss
       |
 [kt_atten: NMOS shunt across inp-inn, on with hl]
```

## Results

Each figure after its own corner's trim search. **Extracted**: kt_core, every block but
the coils, drawn (layout/kt_core.tcl and the blocks' scripts) and extracted by Magic,
capacitance only, each transistor's parallel fingers as one device (make layout and make
chain-netlist: signoff extract on signoff/kt_core_c.toml, which matches it with
cells/kt_core.spice, then layout/merge_fingers.py); no block runs from its schematic.
From `signoff run signoff/kowtune.toml` as `make test` runs it in `bash .ci/run` on a clean
clone of the commit that the CI line below names. **Model**: the Verilog-A model fitted by
the model bench to that chain, at each corner, in the same run. signoff's own table writes
"configured" on these rows: the netlist is the project's own (extracted = ...). Normal mode
(lp and hl low) unless a row names a mode.

| row | limit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gain at 900 MHz | >= 30 dB | extracted | 39.5 | 37.5 | 40.4 | 42.6 | 40.3 |
| passband drop 860-940 MHz | <= 3 dB | extracted | 0.58 | 0.42 | 0.39 | 0.36 | 0.59 |
| noise figure at 900 MHz | <= 6 dB | extracted | 4.06 | 5.04 | 3.28 | 3.08 | 4.40 |
| wake-up time | <= 300 ns | extracted | 191 | 219 | 238 | 146 | 149 |
| oscillation 1 us after enable, full-scale neg-gm | <= 1 mV | extracted | 3.3e-5 | 1.1e-4 | 2.0e-4 | 5.6e-7 | 1.5e-6 |
| the same, worst of 10 mismatch samples | <= 1 mV | extracted | 4.5e-5 | 1.7e-4 | 3.3e-4 | 1.1e-6 | 2.0e-6 |
| neg-gm limit: the same at 10 x IQ_MAX, codes 0 (project row) | <= 1 mV | extracted | 3.3e-5 | 1.1e-4 | 1.9e-4 | 5.5e-7 | 1.4e-6 |
| coil window: runs B and C at ff_cold, coils at 9.0 ohm (Q 9.4; project row) | <= 1 mV | extracted | | | | 4.8e-7 | |
| enabled power | <= 20 mW | extracted | 17.3 | | | | |
| disabled current, references left on | <= 2 uA | extracted | | | | | 0.35 |
| model gain error at 900 MHz (fitted at each corner) | <= 1 dB | model | 0.08 | 0.04 | 0.06 | 0.04 | 0.03 |
| on-off keyed record, 64 bits at -70 dBm, kt_ctrl in the loop (en 350 ns, strobe at 300 ns) | 0 bits | model | 0 (wake once, at the end) | | | | |
| lowest level with no bit error (`make ook`, outside CI, on 5dac510; detector: 20 nV/rtHz, 5 mV offset, 10 mV threshold) | | model | -72 dBm | | | | |
| kt_ctrl bench: failed checks / unknown outputs after reset (733 checks) | 0 / 0 | RTL (Icarus) | 0 / 0 | | | | |
| kt_ctrl routed: setup / hold slack, worst of ss 1.60 V -40 C and ff 1.95 V -40 C, 5 % derate | >= 0 ns | routed (OpenROAD) | 32.03 / 0.089 | | | | |
| kt_ctrl routed: DRC violations | 0 | routed (OpenROAD) | 0 | | | | |
| stretch: gain | >= 35 dB | extracted | 39.5 | 37.5 | 40.4 | 42.6 | 40.3 |
| stretch: IIP3 | >= -25 dBm | extracted | -47.2 (missed) | | | | |
| stretch: ripple | <= 1 dB | extracted | 0.58 | 0.42 | 0.39 | 0.36 | 0.59 |

Codes chosen (tune1/tune2), extracted: 4/4 at tt, 2/2 at ss_hot and ss_cold, 5/6 at
ff_cold and ff_hot: every corner keeps a spare code at each end of both banks. In-chain
poles 826-852 MHz (stage 1) and 939-952 MHz (stage 2), Q1 10.47-10.53 (9.99 at ff_hot,
iq1 19.8 of 20 uA) and Q2 10.96-11.05. At tt the search's margins (gain and passband
drop) chose codes 4/4 over 3/3, with tank 1 at 826 MHz. IIP3 at tt: IM3 slope 2.96
between -85 and -75 dBm tones.

### Modes

Two CMOS pins, each a bit of kt_ctrl's CTRL register (bit 2 lp, bit 3 hl),
set the mode (architecture, "Modes"). **Low power** (lp high): kt_bias switches
off half of each copy that feeds the stage tails and the buffer's sinks (the
halves sit behind one PMOS switch, XLP), so both run at about half; the neg-gm
limiters read a line of their own, nl, which lp leaves alone, so the limit
does not move and the trim search still reaches the designed Q. **High
linearity** (hl high): kt_atten's 96 um NMOS shunt across inp-inn (12.0 ohm drawn at
tt, R+C, a 19.4 dB step against the 100 ohm source) and the neg-gm cells held off
(kt_bias's eng, the stages' enable to kt_neggm, is en held low while hl is
high); the trim search then chooses the codes alone against a 10 dB gain
target. Each mode's benches are thin decks that run the normal deck with the
fixture's mode pin high (benches/ac_lp.sp and the like), and its rows are the
project's own, extracted as the specification's are, from the same run as the
table above:

| row (project's own) | limit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| low power: gain at 900 MHz | >= 30 dB | extracted | 32.3 | 33.9 | 33.4 | 34.6 | 33.4 |
| low power: passband drop | <= 3 dB | extracted | 0.58 | 0.86 | 0.40 | 0.41 | 0.33 |
| low power: tank 1's Q after the search (the limit held) | >= 10.3 | extracted | 10.5 | 10.5 | 10.5 | 10.6 | 10.5 |
| low power: noise figure | <= 7 dB | extracted | 5.22 | 6.17 | 4.28 | 4.07 | 5.59 |
| low power: wake-up time | <= 300 ns | extracted | 172 | 203 | 220 | 124 | 129 |
| low power: oscillation, full-scale neg-gm, tuned codes and codes 0 | <= 1 mV | extracted | 1.0e-3 | 1.2e-3 | 8.3e-4 | 6.9e-4 | 1.8e-4 |
| low power: the same, worst of 10 mismatch samples | <= 1 mV | extracted | | | | 8.6e-4 | |
| low power: neg-gm limit, 10 x IQ_MAX, codes 0 | <= 1 mV | extracted | 1.0e-3 | 1.1e-3 | 8.1e-4 | 6.9e-4 | 1.7e-4 |
| low power: enabled power | <= 10 mW | extracted | 9.66 | | | | |
| low power: model gain error at 900 MHz | <= 1 dB | model | 0.05 | 0.01 | 0.04 | 0.02 | 0.02 |
| low power: 64-bit record at -64 dBm, kt_ctrl in the loop | 0 bits | model | 0 | | | | |
| high linearity: gain at 900 MHz | >= 10 dB | extracted | 13.7 | 14.6 | 14.9 | 12.3 | 13.2 |
| high linearity: passband drop | <= 3 dB | extracted | 0.67 | 0.84 | 0.84 | 0.79 | 0.76 |
| high linearity: loss from the source to the input pins (kt_atten's step) | >= 15 dB | extracted C only | 22.7 | 20.0 | 22.7 | 26.1 | 22.6 |
| high linearity: IIP3 (IM3 slope 3.17 from -35 dBm) | >= -25 dBm | extracted | -2.59 | | | | |
| high linearity: oscillation, iq at full scale, tuned codes and codes 0 | <= 1 mV | extracted | 3.0e-5 | 1.1e-4 | 1.9e-4 | 2.5e-6 | 2.8e-6 |
| high linearity: enabled power | <= 20 mW | extracted | 17.0 | | | | |
| high linearity: model gain error at 900 MHz | <= 1 dB | model | 0.03 | | | | |

The chain's input step is read C only, where the shunt's contacts have no resistance
(7.9 ohm at tt); kt_atten's own row reads it drawn R+C, 17.5-21.4 dB (below).

The modes side by side (tt, and the worst corner where a row holds more):

| | normal | low power | high linearity |
|---|---|---|---|
| gain at 900 MHz, tt / worst (extracted) | 39.5 / 37.5 dB | 32.3 / 32.3 dB | 13.7 / 12.3 dB |
| passband drop, worst (extracted) | 0.59 dB | 0.86 dB | 0.84 dB |
| noise figure, tt / worst (extracted) | 4.06 / 5.04 dB | 5.22 / 6.17 dB | no row |
| IIP3 at tt (extracted) | -47.2 dBm (stretch row, missed) | no row | -2.59 dBm |
| wake-up, tt / worst (extracted) | 191 / 238 ns | 172 / 220 ns | 192 ns at tt (the model bench's chain run; no row) |
| enabled power at tt (extracted) | 17.3 mW | 9.66 mW | 17.0 mW |
| energy per bit at tt, 350 ns of 1 us (the model bench's chain run, extracted) | 4.16 nJ | 2.50 nJ | 4.06 nJ |
| record: level with 0 of 64 bits wrong (model, tt) | -70 dBm | -64 dBm | no record |
| lowest level with no bit error (`make ook`, model, tt; the record's detector) | -72 dBm | -66 dBm | not run |

Low power gives up 3.6-8.0 dB of gain and 1.0-1.2 dB of noise figure over the corners
for 7.7 mW at tt. The low-power noise-figure row is 7 dB, 1 dB over the specification's
6 dB: the review's estimate put the rise at about 1.5 dB for half the stage-1 current, so
that 6 dB at ss_hot and 10 mW at tt exclude each other (design review LP1); as built it
reaches 6.17 dB at ss_hot. The energy per bit is taken over the window that the records
program (WINDOW 7, STROBE 6: en 350 ns, strobe at 300 ns, after the slowest corner's
238 ns wake-up; kt_ctrl's reset values keep 400 and 350 ns).

### The drawn blocks

Each block is drawn by a short script in layout/ that reads every size from its cell and
sources the one helpers file, layout/kt_lib.tcl (boxes, via arrays, the kit's device
generators, device rows, the schematic reader, the resistance and current-density sums);
each script sums its budgeted paths' resistance from the drawn geometry and checks every DC
strap and via array against the kit's density at ff_hot (no duty-cycle credit), and stops
on a miss. Each block has its own configuration of kind analog, extracted R+C: DRC zero in
KLayout and Magic, LVS match, and a row on the block alone that its wiring could fail, its
limit reasoned in its file; kt_core's configuration checks the assembly (DRC, LVS, R+C)
and its loop. From the same CI run, each `signoff run signoff/BLOCK.toml` SIGNOFF PASS:

| block | drawn by | row (project's own) | limit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| kt_stage1 | layout/kt_stage.tcl | gain at its pole | >= 22 dB | R+C | 25.61 | 23.09 | 25.49 | 28.82 | 26.30 |
| | | noise figure from the 100 ohm source | <= 5.5 dB | R+C | 4.32 | 5.30 | 3.54 | 3.37 | 4.71 |
| kt_stage2 | layout/kt_stage.tcl | gain at its pole | >= 19 dB | R+C | 22.43 | 20.00 | 22.07 | 24.56 | 21.77 |
| kt_bias | layout/kt_bias.tcl | nb2's tail replica against nb1's | -1 to 1 % | R+C | 0.042 | 0.033 | 0.043 | 0.056 | 0.043 |
| kt_buffer | layout/kt_buffer.tcl | gain at 900 MHz into the detector load | >= -2 dB | R+C | -1.53 | -1.68 | -1.60 | -1.43 | -1.64 |
| kt_atten | layout/kt_atten.tcl | step at the input pins, hl high | >= 15 dB | R+C | 19.41 | 17.55 | 19.42 | 21.43 | 19.38 |
| kt_core | layout/kt_core.tcl | loop: forward gain from the pins times the reverse gain back to them, 860-940 MHz | <= -20 dB | R+C, coils, at the chain's trim codes and iq | -103.0 | -108.6 | -104.9 | -100.6 | -97.4 |

A planted layout fault in each stage and in kt_buffer is caught by LVS in the block's own
run. kt_bias draws each mirror copy at its cell's finger width (the models bin on it: 2 um
units copied 10-21 % more, design notes, failure 53), one unit a side of the diode; its
drawn tail replica reads 3.4-6.2 % above the schematic's, the line diode's own contacts.
kt_atten is point-symmetric (its right half the left one turned, inp and inn exchanged),
not mirrored: a mirror cannot be wired with shared diffusions; its pins' wiring
capacitance differs by 0.66 % in the core.

### The drawn core

layout/kt_core.tcl reads each block's GDS and its port labels and places them in signal
order: kt_atten at the input pins under stage 1, both mirrored so that stage 1's port edge
faces the gap; in the gap, stage 1's columns, the vss strap, tank 1's two lines down to
stage 2's inputs, stage 2's columns and the pin columns; kt_bias under stage 2 and the
buffer, its lines in a bus above it (metal3 across, metal4 up the columns); stage 2, the
buffer mirrored beside its top; the coil ports (tp1 tn1 tp2 tn2) and outputs on the top
edge, the vss band (metal4 and metal5) along the bottom, the vdd band along the top.
Where one tank's line crosses the other's coil stub it dips to metal4; the longer line of
each pair (tn1 over stage 1, tp2 over stage 2) is balanced by a metal5 plate on the other.
It departs from the plan's floorplan (architecture, "The drawn core") in two places,
because each stage carries its signal from its bottom edge to its top corners: kt_atten
sits under stage 1 rather than beside it, and kt_bias runs along the bottom under stage 2
and the buffer only (design notes, "Departures from the plan").

`make layout` (inside `make test`) prints, from the drawn geometry (kit sheet values):
tank 1's lines 0.90 ohm (tp1) and 1.48 ohm (tn1) a side (budget 2), stage 1's tail
return to the core's vss port 0.20 ohm and stage 2's 0.53 ohm (budget 1), every strap and
via array within the kit's density at ff_hot; then Magic's antenna check (0 violations
on each of the five blocks and on kt_core; signoff runs no antenna rules, so
signoff/pending names this check), and, from the core's C-only extraction
(layout/isolation.py): every coupling from tank 2, outp and outn back to tank 1, inp and
inn under 0.5 fF (the extraction holds no capacitor between those nets), and the pairs'
wiring capacitance:

| pair | wiring (fF) | differs by | pair | wiring (fF) | differs by |
|---|---|---|---|---|---|
| tp1 / tn1 | 460.5 / 459.6 | 0.19 % | tp2 / tn2 | 218.2 / 219.3 | 0.51 % |
| inp / inn | 273.6 / 275.4 | 0.66 % | stage 1 gp / gn | 357.7 / 358.0 | 0.08 % |
| stage 2 gp / gn | 189.2 / 187.2 | 1.07 % | stage 1 bank a0/b0, a1/b1, a2/b2 | | 0.03, 2.12, 0.49 % |
| stage 2 bank a0/b0, a1/b1, a2/b2 | | 0.67, 1.81, 0.29 % | | | |

make layout stops on any coupling over 0.5 fF, any pair over 3 %, any antenna violation,
any budget or density miss. The core measures 383 x 333 um (kt_core.toml: 1.42e5 um2).

![kt_core as drawn](doc/kt_core_layout.png)

![stage 1 as drawn](doc/kt_stage1_layout.png) ![stage 2 as drawn](doc/kt_stage2_layout.png)

### The chain with the whole core R+C (make rc, outside CI)

The chain's ac and noise benches with kt_core extracted R+C (38,314 resistors; `make rc` on
8834342, 2026-12-26 15:00 UTC, benches/rc.sh, normal mode), held at the codes and iq that
the C-only trim search chose at each corner, beside the same benches as the sign-off run
takes them (C only, fingers merged, each its own trim; the same figures as the CI run). A
trim search on the R+C chain (about 25 operating points of minutes each) would raise iq
where the wiring took Q away, so the R+C figures bound the wiring's cost from above. Every
binding row of these benches is met R+C: gain 35.8-41.0 dB (limit 30), noise figure
3.38-5.44 dB (limit 6).

| corner | codes, iq1/iq2 (uA) | gain_900 C only (dB) | gain_900 R+C (dB) | R+C - C | NF C only (dB) | NF R+C (dB) | R+C - C |
|---|---|---|---|---|---|---|---|
| tt | 4/4, 18.594/12.656 | 39.50 | 37.95 | -1.55 | 4.05 | 4.41 | +0.36 |
| ss_hot | 2/2, 18.281/13.281 | 37.51 | 35.78 | -1.74 | 5.04 | 5.44 | +0.40 |
| ss_cold | 2/2, 13.594/9.2188 | 40.41 | 38.68 | -1.73 | 3.28 | 3.60 | +0.33 |
| ff_cold | 5/6, 12.344/9.5312 | 42.58 | 40.96 | -1.62 | 3.08 | 3.38 | +0.30 |
| ff_hot | 5/6, 19.844/16.719 | 40.31 | 38.64 | -1.68 | 4.40 | 4.79 | +0.39 |

R+C lies 1.55-1.74 dB of gain and 0.30-0.40 dB of noise figure from C only, past the
architecture's 0.5 dB and 0.3 dB: a departure, on signoff/pending with four attempts; with
the stages alone R+C (make rc before the core was drawn) it was 1.57-1.77 dB and
0.35-0.43 dB, so the core's own wiring (the lines between the blocks, the bias bus, the
bands) adds no measurable loss. The bank's part lies in the switch fingers' terminals as
Magic extracts them (design notes, failure 51). The osc bench's run B at ff_cold (codes 0,
iq at IQ_MAX) with the core R+C (signoff sim on a copy of signoff/kowtune.toml set to
"rc", rshunt 1e12, one thread, the layout of 2b9c813) passed its initial transient solution
and did not finish its 1.22 us transient in 123 minutes (103 CPU-min); it was stopped
there, with no figure. The wake bench was not run R+C.

Crossings (`make crossings`, outside CI) were run on the previous drawing of
stage 1 with stage 2 from its schematic and are not rerun here: their table and
findings (design notes, "Corners closed at the crossings") are of that chain.


CI: `bash .ci/run` took 34.4 min wall (make test 2065 s) and
167 CPU-min (user 9837 s, system 166 s), for d4d4363 on this 8-core machine with an empty
HOME, in a clean clone under /tmp/tmp.TD9y78jFf6 (`make test`: the isolation script's
tests, make layout and chain-netlist, then `signoff run` on the seven configurations side by
side: kowtune.toml, its 36 rows and its ten faults, with the model, the record, kt_ctrl's
bench and its flow; kt_stage1.toml and kt_stage2.toml, R+C; kt_bias.toml, kt_buffer.toml,
kt_atten.toml, R+C; kt_core.toml, R+C), SIGNOFF PASS from all seven; limits 45 min wall and
180 CPU-min. Nothing else ran beside it. The datasheet is made from this run, in that
clone, with make rc and make ook run afterwards in the work tree (8834342, which changes
one paragraph of the review table). Every figure of the chain and of the blocks' own rows
is the same as in the run before kt_core was extracted R+C (ee0dfe3: 23.5 min wall, 117
CPU-min; a clean-clone run of 1646144, with kt_core still C only, took 36.6 min wall, make
test 2198 s, its CPU time not measured). Before the core was drawn, 0799e27 took 21.3 min
and 105 CPU-min for three configurations run one after another.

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

    make typ            # whole chain, kt_core extracted, tt: ac, noise and wake figures (MODE=lp: low power; MODE=hl: ac and iip3)
    make layout         # every block and kt_core drawn (GDS, budgets, densities), their antennas, the core's isolation and symmetry
    make draw           # the drawing alone; make core-netlist: drawn, extracted and merged for the chain
    make rc             # the chain's ac and noise with the whole core extracted R+C, beside C only (outside CI)
    make corners        # gain, passband, noise figure, wake-up at each corner, and the mismatch row (kt_core extracted; MODE=lp|hl)
    make model          # fit the Verilog-A model to the chain at each corner in each mode (hl at tt), print the fit and its errors
    make ook            # 64-bit on-off keyed record on the model fitted at tt, then the level sweep, in normal and low-power mode
    make ctrl           # kt_ctrl's self-checking bench (Icarus)
    make flow           # kt_ctrl through the kit's stock OpenROAD flow: slack at both corners, violations
    make datasheet      # doc/datasheet.md and its plots, from the last make test and make rc
    make test           # make layout and chain-netlist, signoff run on the seven configurations side by side, then signoff/pending

make typ runs kt_core extracted C only (make layout chain-netlist first; its figures at tt
are the sign-off run's): the hand-written cells carry no wiring, and on their own the
tanks lack the 0.3-0.5 pF a side on which the fixed capacitors are centred (design notes,
failure 57). `make typ TUNE1=3 TUNE2=5` holds the tank codes (0 to 7) and `IQ1=`/`IQ2=`
hold the neg-gm currents in uA (0 to IQ_MAX = 20 uA); otherwise the trim
search chooses them. `make tune` prints the codes chosen at each corner,
`make iip3` the two-tone IIP3 at tt, `make crossings` the crossing corners
(outside CI), `make layout-png` the pictures above, `make pex` stage 1's DRC, LVS and
extraction alone. `MODE=lp` or `MODE=hl` runs make typ, make corners and make model in
that mode (make model runs all three unless MODE is given). A code outside 0..7,
an iq above IQ_MAX, an unknown corner (`CORNER=`) or mode (`MODE=`) stops make
with an error before anything runs.

## Layout of the project

- cells/: one block a file, hand-written SPICE (kt_bias, kt_atten, kt_stage1,
  kt_stage2, kt_neggm, kt_buffer, kt_coil; kt_core, every drawn block wired; kowtune, kt_core
  and the coils)
- layout/: kt_lib.tcl (the helpers every script sources), kt_stage.tcl (both stages, the stage
  as its parameter), kt_bias.tcl, kt_buffer.tcl, kt_atten.tcl, kt_core.tcl (places and wires
  them), antenna.tcl (Magic's antenna check on one block), isolation.py (coupling and pair
  symmetry from an extraction), merge_fingers.py (the chain's netlist), kt_png.py (pictures)
- benches/: plain ngspice decks (ac, noise, wake, osc, osc_coil, power, iip3, the blocks' own
  stage1, stage2, bias, buffer, atten, and the core's loop; the modes' thin decks ac_lp,
  noise_lp, wake_lp, osc_lp, power_lp, ac_hl, iip3_hl, osc_hl, power_hl, each a normal deck
  with a mode pin high), the shared fixture and the trim search (tune.ctl, tune_run.ctl)
- signoff/: kowtune.toml (the chain), kt_stage1.toml, kt_stage2.toml, kt_bias.toml,
  kt_buffer.toml, kt_atten.toml (each drawn block, R+C), kt_core.toml (the core: DRC, LVS, R+C,
  its loop), kt_core_c.toml (the core's C-only extraction for make layout), crossings.toml
  (outside CI), the limits copy and the pending list
- model/: kt_model.va, the Verilog-A model (compiled into build/ by the
  benches, never committed)
- rtl/: kt_ctrl.sv, the control logic; tb/: its self-checking bench
- flow/: kt_ctrl's OpenROAD flow (run.sh, config.mk, kt_ctrl.sdc)
- benches/ also: the command benches model.py (the fit), ook.py (the
  record; kt_ctrl_cosim.sv wraps kt_ctrl for d_cosim), ctrl.sh, flow.sh and loop_rc.py
  (the core's loop R+C)
- tests/faults/: planted faults, applied by signoff to a copy; tests/isolation/: the
  isolation script's tests (make test-isolation)
- doc/: design notes (design-notes.md), the review table (design_review.rst),
  the datasheet with its generator and plots, and the layout pictures

## Blocks

One block a file in cells/; each device's size has its reason beside it, and how each
block works at length is in the design notes ("Benches and cells: how each works").

| block | ports | what it does |
|---|---|---|
| kowtune | vdd vss en inp inn outp outn iref iq1 iq2 t1_0..t1_2 t2_0..t2_2 lp hl (rcoil) | kt_core and the four tank coils |
| kt_core | kowtune's ports and tp1 tn1 tp2 tn2 (the coil ports) | every drawn block, placed and wired (layout/kt_core.tcl) |
| kt_bias | vdd vss en iref nb1 nb2 nl ncas vg nbuf lp hl eng | a 10 uA reference copied into wide-swing cascode diodes: nb1, nb2 (40 uA, 20 with lp) for the stage tails, nl (40 uA in every mode) for the neg-gm limiters, nbuf (20 uA, 10 with lp) for the buffer's sinks; vg (a pair replica's Vgs plus 0.3 V), ncas (vg plus 0.25 V); eng = en held low while hl is high. en low pulls every line to vss and lets iref float. 320 uA nominal |
| kt_stage1, kt_stage2 | vdd vss en inp inn tp tn nb nl ncas vg iq t0 t1 t2 | differential cascode, MIM input coupling (4 pF, stage 2 3 pF), 3-bit MIM bank with antenna diodes on t0-t2, one kt_neggm; en drives kt_neggm alone |
| kt_neggm | vss en tp tn iq nl | cross-coupled NMOS pair, its tail mirrored from iq (nm/2 : 1) and hard-limited by two stacks on nl |
| kt_buffer | vdd vss en inp inn outp outn nbuf | NMOS source followers off tank 2 into the detector load, a PMOS switch in series with their drains (off with en low) |
| kt_atten | vdd vss hl inp inn | a 96 um NMOS shunt across the input pins, on in high linearity (12.0 ohm drawn at tt: a 19.4 dB step) |
| kt_coil | a b (rs) | one 15 nH tank coil, series loss rs, 0.15 pF (a model; not drawn) |
