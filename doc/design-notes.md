# kowtune design notes

Each design failure met on the way, its cause and its fix, and each place where
the design departs from the plan (architecture.md). Figures come from
`signoff sim signoff/kowtune.toml BENCH --corner C --schematic` (schematic,
hand-written cells) unless a note says otherwise.

## Departures from the plan

- **kt_neggm has a sixth port, nb.** The plan lists `vss en tp tn iq`. The
  tail limit needs a reference that does not scale with iq; the cell takes the
  stage's tail line nb, on which its two limiters sit (failure 11).
- **kt_stage1 and kt_stage2 each `.include kt_neggm.spice`.** signoff reads
  each listed cell from its own schematic file, which must hold every
  subcircuit the cell uses. kowtune.spice includes both stages, so ngspice
  warns that the second kt_neggm definition is ignored; the two are the same
  file.
- **Bank step 2.5 % of f, not 1.8-1.9 %.** MIM capacitance moves +-11.5 %
  between the cap corners (about +-5.7 % of f); with the transistor
  capacitances the five corners need 5.8 codes of 2.0 % (continuous code
  that puts each pole on its target: stage 1 0.64 at ss_cold to 6.39 at
  ff_cold, stage 2 0.73 to 6.69; `signoff sim ... ac`, schematic, codes and
  poles read off the trim search), so at 2.0 % the schematic tuned ss to
  code 1 and ff to code 7 and no placement of the fixed capacitance could
  leave a spare code at both ends. At 2.5 % the span is 4.8 codes (stage 1
  1.38 to 6.17 before re-centring, stage 2 1.07 to 5.83), and the fixed
  capacitance is centred on the extracted tank (failure 15).
- **kt_neggm takes its mirror finger count as a parameter (nm)**: stage 1
  12 (6:1), stage 2 8 (4:1). Tank 2 needs about half of tank 1's negative
  conductance at tt, and its onset is the lower of the two (failure 11).
- **Stage-1 input pair 260 um, tail 5 mA, coupling caps 4 pF** (plan: gm >= 21 mS; no
  width or Cc given for stage 1). See the noise-figure note below.
- **Stage 2's gate-path budget is 84 ohm a side, not 5.** The architecture's 5
  ohm is a tenth of stage 1's 50 ohm of source a side (about 0.4 dB of noise
  figure); stage 2's source is tank 1, 841 ohm a side at its pole, and the
  same tenth of it is 84 ohm. Its pair keeps its 5 um fingers (44 ohm a side
  with their poly), in one row of 36.
- **The chain simulates each drawn stage with its fingers merged** (failure
  27): Magic's C-only extraction with each transistor's parallel fingers as
  one device, through signoff's extracted key; the stages' own R+C sign-off
  uses Magic's netlist as it is.
- **make rc holds the C-only trim's codes and iq** at each corner instead of
  running the trim search on the R+C chain (about 25 operating points of
  minutes each): its R+C figures bound the wiring's cost from above.

- **The core's floorplan** (architecture, "The drawn core": a row in signal order, kt_atten
  at the input pins, kt_bias along the bottom edge). Each stage carries its signal from its
  bottom edge (the coupling capacitors) to its top corners (the tank), so the row keeps the
  tanks and coil ports on the top edge but kt_atten sits under stage 1, at the input pins on
  the bottom edge, and kt_bias runs along the bottom under stage 2 and the buffer only, with
  the vss band below it; stage 1 and kt_atten are mirrored so that stage 1's port edge faces
  the gap, and the buffer is mirrored so that tank 2's lines cross only once. Tank 1's lines
  run over stage 1, down the gap and under stage 2 to its inputs: 270 and 425 um, balanced
  by a plate (failure 43).
- **kt_atten is point-symmetric, not a mirror image.** With shared diffusions each net has
  strips on both sides of the axis and a mirror's paths to the two lines would cross; the
  right half is the left one turned 180 degrees with inp and inn exchanged, so each net has
  the same wiring (0.66 % between the pins in the core).
- **kt_atten's shunt is 96 um, not 64 um** (failure 44): the drawn contacts.
- **kt_bias's own row reads the match of its two tail lines**, not a tail current against
  the schematic's within 2 % (failure 54); the absolute current is printed.
- **DS4's proposed fix was not drawn** (failure 51): the bank's R+C loss lies in the switch
  fingers' terminals, and more fingers do not fit row A (signoff/pending,
  project:rc_vs_c_only, its fourth attempt).

## Schematic against extracted

Of the first drawing of stage 1 (layout/kt_stage1.tcl, removed since), with
stage 2 from its schematic; not rerun since the redraw of both stages (the
README's results and the drawn stages' tables are of the present chain).
Extracted: `signoff run signoff/kowtune.toml` in `bash .ci/run` on a clean
clone of 05d0e1a (stage 1 drawn and extracted, C only; the other blocks from
their schematics). Schematic: `signoff sim signoff/kowtune.toml ac noise wake
--schematic --corner <each>` on the same cells. Each after its own trim
search; codes tune1/tune2.

| corner | gain dB sch / ext | pole1 MHz | Q1 | pole2 MHz | Q2 | NF dB | codes | wake-up ns |
|---|---|---|---|---|---|---|---|---|
| tt | 42.5 / 40.3 | 853 / 833 | 10.48 / 10.53 | 952 / 952 | 10.98 / 10.98 | 3.67 / 3.73 | 5/3 / 4/3 | 188 / 193 |
| ss_hot | 40.8 / 38.6 | 853 / 834 | 10.50 / 10.54 | 950 / 950 | 10.98 / 10.98 | 4.50 / 4.58 | 3/1 / 2/1 | 212 / 218 |
| ss_cold | 43.7 / 41.5 | 852 / 834 | 10.46 / 10.49 | 950 / 950 | 11.03 / 11.03 | 2.89 / 2.94 | 3/1 / 2/1 | 215 / 221 |
| ff_cold | 42.9 / 42.3 | 863 / 842 | 10.46 / 10.56 | 964 / 944 | 11.05 / 11.02 | 3.06 / 3.10 | 7/5 / 6/6 | 138 / 143 |
| ff_hot | 41.7 / 39.4 | 863 / 842 | 9.65 / 9.24 | 943 / 943 | 10.99 / 10.99 | 4.61 / 4.67 | 7/6 / 6/6 | 143 / 148 |

What moved, and why:
- Tank 1 gained about 0.15 pF a side of wiring (failure 15); the fixed
  capacitor is centred on the drawn tank, so the extracted chain keeps a
  spare code at each end (stage 1 codes 2 to 6) while the schematic, which
  lacks that wiring, runs its ff corners to code 7 with pole 1 at 863 MHz,
  above its target.
- Gain: 2.2-2.3 dB lower extracted at tt, ss_hot, ss_cold and ff_hot, 0.6 dB
  at ff_cold, against the 1.5 dB expected. Stage 1 alone loses only 0.2 dB at
  its pole (stage1 bench: 27.0 dB schematic at 861 MHz, 26.8 dB extracted at
  858 MHz, tt). The rest is where the trim search puts pole 1: with the
  extracted stage 1 the codes fall 21 MHz apart around 850 MHz (tt: code 3
  at 854, code 4 at 833 MHz), and the search, which scores the worst margin
  (the passband's, about 2.4 dB, against the gain's, about 9 dB), takes the
  flatter, lower one. Tried: the fixed capacitor at 18.0 um (pole 1 at
  844-847 MHz at tt and ss, gain 41.4 dB at tt and 39.9 dB at ss_hot), but
  the ff corners then took code 7, the end of the bank; 18.4 um kept.
- Noise figure: 0.04-0.08 dB higher extracted (the gate wiring, 28 fF to
  vss on each gate node); expected within 0.3 dB.
- Q1 at ff_hot: 9.24 extracted (iq1 at IQ_MAX), failure 7.
- Wake-up: 5-6 ns longer extracted (the larger tank and gate capacitance).
- Off current with the references left on: 0.33 uA at ff_hot (first cut 0.36
  uA, references switched off with en).

## Corners closed at the crossings

Of the first drawing of stage 1 with stage 2 from its schematic; not rerun
since the redraw of both stages.
`make crossings` (signoff/crossings.toml, outside CI: `signoff sim
signoff/crossings.toml ac noise wake osc power --corner <six> --samples 0 -j 3`)
at b5784fb, 2026-12-25 01:30 UTC; stage 1 extracted, the other blocks from
their schematics. x_ff_lowv_hot: ff, 1.62 V, 85 C, res/cap low;
x_ss_highv_cold: ss, 1.98 V, -40 C, res/cap high; x_ff_rchigh_cold / _hot:
ff, 1.98 V, -40 / 85 C, res/cap high; x_ss_rclow_hot / _cold: ss, 1.62 V, 85
/ -40 C, res/cap low. The locked rows are judged at each crossing (power_on
and current_off too, which the specification sets at tt and ff_hot alone).

| crossing | gain dB | drop dB | Q1 | Q2 | codes | iq1 / iq2 uA | NF dB | wake-up ns | osc mV | power mW / off uA |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ff_lowv_hot | 36.3 | 1.00 | 8.96 | 10.99 | 6/6 | 19.8 / 18.0 | 5.19 | 175 | 1.5e-6 | 15.1 / 0.18 |
| x_ss_highv_cold | 44.0 | 0.54 | 10.51 | 11.04 | 2/1 | 13.3 / 8.3 | 2.66 | 203 | 2.3e-4 | 21.1 / 0.00 |
| x_ff_rchigh_cold | 42.0 | 0.46 | 10.55 | 10.95 | 2/1 | 14.2 / 8.9 | 2.87 | 184 | 1.3e-4 | 19.4 / 0.01 |
| x_ff_rchigh_hot | 39.2 | 0.76 | 9.44 | 11.01 | 2/1 | 19.8 / 14.8 | 4.37 | 192 | 2.4e-4 | 23.3 / 0.33 |
| x_ss_rclow_hot | 38.2 | 0.47 | 9.98 | 11.00 | 6/6 | 19.5 / 14.8 | 4.93 | 157 | 1.7e-6 | 15.0 / 0.01 |
| x_ss_rclow_cold | 41.2 | 0.47 | 10.01 | 10.98 | 6/6 | 13.9 / 10.2 | 3.17 | 159 | 1.1e-6 | 13.9 / 0.00 |

Gain, passband, noise figure, wake-up, no_oscillation and current_off are
met at every crossing. Weakest: x_ff_lowv_hot, the issue's reading (36.2 dB,
1.03 dB, Q1 8.85 with iq1 at IQ_MAX, reproduced at 22:56 before any change):
now 36.3 dB, 1.00 dB, Q1 8.96. Its noise figure, 5.19 dB, is the closest to
the 6 dB limit anywhere. Beside the rows:
- Enabled power at 1.98 V: 21.1 and 23.3 mW (the specification sets power at
  typical, 17.5 mW). The tail and buffer currents follow vdd through the
  L=0.15 PMOS mirror copies and vg (supply current 9.25 mA at 1.62 V, 11.37
  mA at 1.98 V, ff 85 C; power bench at 5b8627f, schematic): power goes
  roughly with vdd squared. Not mended.
- Q1 below 10.5 with iq1 at IQ_MAX at the hot crossings (8.96, 9.44, 9.98):
  not headroom (the neg-gm tail keeps 127 uA at x_ff_lowv_hot against 131 uA
  at tt; its mirror saturated, Vds 0.52 V, Vdsat 0.29 V; operating point from
  the benches' decks at 5b8627f, schematic),
  but the cross-coupled pair's gm falling with temperature (0.83 mS a device
  against 0.94 mS at tt): failure 7. No row is missed; a full scale that
  tracks temperature would help, within FC1's limit.
- vg falls to 1.02-1.10 V at 1.62 V with res low (1.11-1.18 V elsewhere):
  its 0.3 V offset is I x R on a high-po resistor (XRV) that follows the res
  corner. Closest to leaving saturation: the stage-2 tail, Vds 0.206 V
  against Vdsat 0.189 V at x_ff_lowv_hot (operating point at 5b8627f,
  schematic). No device leaves
  saturation. Not mended.
- Stretch: flatness 1.003 dB at x_ff_lowv_hot (limit 1, stretch).
On the schematic before the stage-2 cascode-gate RC, three crossings
oscillated in common mode (failure 14); that case stays as the crossings'
no_oscillation row.

## Model, record and logic

- **Model** (model/kt_model.va; benches/model.py, one command bench at each
  corner): fitted from the chain itself at its tuned point, with the
  extracted stage 1: the input admittance and the gate ratio at 900 MHz,
  each tank's in-chain pole, Q and peak (tank-to-gate ratio) matched by its
  C and net G across the two coils of cells/kt_coil.spice, the coupling and
  buffer ratios at 900 MHz, and the enable state's tau and son from the
  chain's envelope (failure 16). No parameter is a stored number. Gain error
  at 900 MHz 0.04-0.05 dB, worst over 860-940 MHz 0.10-0.12 dB (signoff sim
  model, five corners; limit 1 dB).
- **Record** (benches/ook.py, tt): the transmitter's bit grid is taken as
  locked to kt_ctrl's (the 1 us slot of each bit starts 250 ns before its
  en window, and the bench fails if en's first rise lies more than 150 ns
  off that grid): the record tests the receiver's decisions, not
  acquisition. The envelope detector (full wave into a 20 ns RC) and the
  slicer (latched at strobe's rising edge) are bench parts, the detector
  and slicer being later work. The slicer's threshold is twice the rms
  noise at the load, from .noise through the model's gain, so it follows
  the chain's noise and not the signal's level; a fault that only lowers
  the gain lowers the noise as much and is not caught by the record
  (failure 18).
- **kt_ctrl** (rtl/kt_ctrl.sv): one clock domain; the serial port is
  oversampled at clk (sclk at most clk/8), so the flow times a single
  clock. WINDOW, STROBE and PERIOD take effect at a bit boundary, so a write
  during a record leaves the bit in progress alone. Wake needs 64 strobed
  bits since reset or clear, so no partial record can match.
- **Flow** (flow/): the kit has no sky130hd Liberty at 1.62 or 1.98 V; the
  slow corner is ss at 1.60 V and -40 C (slower there than at 100 C for
  this block) and the fast corner ff at 1.95 V and -40 C, 30 mV inside the
  top of the supply range. Hold margin 0.1 ns in the flow; the 5 % derate
  is in the SDC, so every repair step works against it.

## Failures, causes, fixes

1. **The bias generator did not start from the off state.** Wake bench, tt:
   no output tone at all after enable. Cause: the reference diode was
   cascoded with its gate on nwc, nwc came from the PMOS mirror, and the
   PMOS mirror's current came from the reference branch: with everything at
   0 V, no branch could start. Fix: the reference is a plain diode; only
   the line diodes (nb1, nb2, nbuf) are wide-swing cascodes.
2. **Wake-up was 265 ns at tt** (limit 300). Cause: vg had to charge the
   four coupling capacitors (about 11 pC) from the 55 uA of its stack; vg
   reached 0.94 V only after 200 ns. Fix: stack current 160 uA nominal
   (about 110 uA at its working point), replica and resistors rescaled:
   165 ns at tt, then 201 ns at tt and 259 ns at ss_cold with the 4 pF
   input caps (signoff run). The plan's ">= 60 uA" is not enough for 14 pC.
   Second fix: a fast start in kt_bias, a 6 um PMOS that pulls vg up while
   vg is below an NMOS threshold and en is high: 184 ns at tt, 226 ns at
   ss_cold (signoff sim wake). The detector trips at 0.6-0.75 V, so the
   last 0.4 V still comes from the stack; a trip point tied to the replica
   would take more off.
3. **Noise figure 5.3 dB at tt** (budget 3.8). Cause: the kit's short-channel
   NMOS noise is about twice 4kT gm (gamma about 1.9 at L=0.15), so the
   100 um pair at 2.4 mA was 87 ohm of input noise a side; and the 2 pF
   input coupling cap against about 0.25 pF of gate capacitance kept only
   89 % of the signal at the gate. Fix: pair 200 um at 2 mA (62 ohm a side),
   coupling 4 pF: 4.3 dB at tt, but 4.49 dB at tt and 5.40 dB at ss_hot in
   the whole run once the tails had been re-centred (failure 5). Experiments
   at tt (signoff sim noise, each one change): gate-bias resistors x10:
   -0.05 dB (stage 1), 0.0 dB (stage 2); cascodes twice as wide: -0.05 dB;
   20 pF input caps: -0.27 dB. The pair's own noise dominates, so the
   stage-1 tail went from 4 to 5 mA (+2.6 mW): 4.04 dB at tt, 4.92 dB at
   ss_hot; then the pair from 200 to 260 um: 3.86 dB at tt (a 5 pF input
   cap would take 0.08 dB more, at about 30 ns of wake-up). Still just
   above the plan's 3.8 dB tt budget (limit 6).
4. **Off current 4.2 uA at ff_hot** (limit 2). Cause: PMOS devices at
   L=0.15 leak about 40 nA/um with Vgs = 0 at ff_hot: the buffer's 40 um
   drain switch gave 1.7 uA and the bias generator's PMOS mirror 2 uA.
   Fix: the buffer switch is 80 um at L=0.35 (threshold 1.0 V), and the
   bias PMOS mirror sits behind one L=0.35 supply switch: 0.31 uA.
5. **Tail currents rose 70 % from tt to ff_hot.** Cause: the L=0.15 PMOS
   mirror copied 35 uA at tt and 62 uA at ff_hot for 40 uA (drain-induced
   threshold shift), and the line diodes sat at 0.12-0.16 V while the tails
   sat at 0.21-0.30 V. The stage-1 pair ran at 3.8 mA a side at ff_hot and
   its output conductance took Q from the tank. Fix: each PMOS mirror device
   is two L=0.15 devices in series, and the wide-swing bias diode is L=2,
   which puts the line diodes at about 0.25 V: 3.6 / 4.7 mA stage-1 tail at
   tt / ff_hot (was 4.5 / 7.6).
6. **The clamp did not hold at 1.5 x IQ_MAX.** Osc bench, ff_cold, codes 0:
   stable at IQ_MAX, oscillating (48 mV) at 1.5 x IQ_MAX; the clamp passed
   44 % of the extra current. Cause: a clamp in series under the mirror is
   soft; it only limits once it saturates, and the mirror's Vgs falls as the
   clamp's drop rises. Fix (first cut): mirror 12:1 (6 um) over a 6.5 um
   clamp (later 12 um at L=1 over a 1 um diode, failure 8): full scale
   about 107 uA against an oscillation onset near 135 uA at ff_cold, code 0
   (tank 2), and 1.5 x IQ_MAX stays stable (clamp passes 16 %). The series
   clamp was replaced by the hard limit of failure 11.
7. **ff_hot does not reach the designed Q1 = 10.5 at IQ_MAX** (9.9 with
   iq1 = 19.8 uA). Cause: gm per unit tail current falls about 25 % from
   -40 C to 85 C, and the full scale is bounded at ff_cold (finding 6). The
   search then picks the flattest codes; gain and passband still pass
   there with margin. A temperature-tracking full scale would help both.
8. **A mismatch sample at ff_cold copied half the reference current.**
   `make corners`, mismatch row: sample 4 drew 5.6 mA instead of about
   9 mA. Cause: the reference diode and its copy into the PMOS mirror were
   0.5 x 0.25 um, near weak inversion at -40 C, where a threshold offset of
   one sigma moves the current by tens of percent. Fix: both 2 x 1 um
   (16 times the area), and the neg-gm iq diode 1 x 1 um with its mirror at
   L=1 (the clamp curve is unchanged within 5 uA).
9. **The output oscillated near 2.5 GHz in mismatch samples at ff_cold**
   (0.6 V peak to peak at outp, 2.4 mV differential after the mean is
   taken out, whatever iq was). Cause: the followers' shared drain node hung
   on the enable switch's 100 ohm with no capacitance to ground; with their
   capacitive load the followers showed negative resistance at the gates,
   and tank 2's common mode (its tuning capacitance is differential, so the
   common mode resonates near 2 to 2.5 GHz) supplied the rest. It was first
   taken for the neg-gm cell (stage 2's mirror was halved, which cost ff_hot
   its Q2). Tried on the failing sample alone: 1 pF on nbuf did not stop it;
   2 pF on the drain node did, and so did 1 kohm in each follower gate. Fix:
   2 pF MIM on the drain node; stage 2's mirror and clamp back to three
   quarters of stage 1's (9 / 5 um). Ten samples at ff_cold: worst 2.6e-8 mV,
   and the 1.5 x IQ_MAX runs are stable too.
10. **IIP3 read -43.8 dBm at -60 dBm tones, and IM3 did not scale 3:1**
   (first-cut review FC3). Cause: tank 2's swing drives the stage-2
   negative-gm cross-coupled pair (weak to moderate inversion, gm/Id about
   16, a linear range of tens of mV) into limiting from about -70 dBm a
   tone: the IM3 slope is 2.03 from -70 to -60 dBm and 1.21 from -60 to
   -50 dBm, with fifth-order products at -44 dBc; with iq2 = 0, IM3 at -60
   dBm fell by 20 dB and the slope was 2.98. Settling (windows 200-400 and
   400-600 ns agree within 1e-5), leakage of the fundamentals (one tone: the
   885/915 MHz bins 140 dB below it) and the time step (5 ps, reltol 1e-6:
   0.06 %) were each ruled out by one run (tt, scratch decks). Fix of the
   bench: levels from -85 dBm up in 10 dB steps, the first two usable levels
   (products 60 dB above the empty bins) make the pair, settling checked
   between two windows, slope 3 +- 0.3 dB/dB or no figure. Small-signal IIP3
   -48.3 dBm at tt, slope 2.95 (signoff sim iip3, tt, schematic). Analysis at
   ss_hot (1.62 V): the buffer compresses 1 dB at about 1.0 V differential
   peak output (sink Vdsat 0.21 V, follower at 0.685 V), which allows about
   -29 dBm at the chain's 40.4 dB; the stage-2 pair (Veff 0.19 V) about
   -25 dBm; the stage-1 pair about -4 dBm; the stage-2 negative-gm pair
   about -50 dBm estimated, -47 to -49 measured: it limits. Attempts (tt,
   schematic, on copies, trim search, noise figure, power and stability not
   run): stage-2 neg-gm pair 1 um (strong inversion) with 16 mirror fingers:
   -33.5 dBm at 40.4 dB; and stage-1 neg-gm pair 2 um, 40 / 24 fingers:
   -32.4 dBm at 40.8 dB (best); stage 2 halved for 35.4 dB gain: no figure
   (products at -85 dBm not the same in both windows). Open: iip3_stretch
   stays on the pending list.
11. **The neg-gm tail had no limit** (first-cut review FC1). Osc bench at
   ff_cold, codes 0, iq1 = iq2 = 10 x IQ_MAX: 17.2 mV at the output. Cause:
   the series clamp (gate on nb, under the mirror) only limits once it
   saturates, and its drop came off the mirror's Vgs; at 200 uA of iq the
   mirror's gate rose to 1.9 V, the clamp's drain with it, and its channel-
   length modulation let the tail through: stage 2 carried 132 uA at
   ff_cold against an onset between 111 and 132 uA. Fix: the input is a
   replica of the tail stack: the iq diode sits on its own limiter (2 x 1.26
   um at L=1 on nb), the mirror's output on an identical limiter nm/2 times
   wider, so both drop the same voltage and the copy keeps its ratio; once
   the input limiter saturates its drain ri rises and a shunt (gate on ri)
   takes the excess pin current before it reaches the diode. Tail currents
   (operating point of the whole chain, codes 0, by hand with ngspice and
   the corner's models, schematic), stage 1 / stage 2, at iq = IQ_MAX and at
   10 x IQ_MAX: tt 132 / 88 and 160 / 107 uA; ss_hot 130 / 87 and 145 / 97;
   ss_cold 138 / 92 and 163 / 109; ff_cold 134 / 90 and 182 / 122; ff_hot
   129 / 86 and 170 / 114. The first cut gave 107-118 / 80-88 uA at IQ_MAX,
   so full scale is not lowered except stage 2 at ff_hot (88 to 86 uA, where
   the trim search sets iq2 to 16.4 uA). Onsets at ff_cold, codes 0 (AC
   impedance peak of each tank against an ideal tail current, extrapolated
   to zero net conductance): about 200 uA (tank 1) and 125-135 uA (tank 2).
   The osc bench's run C (10 x IQ_MAX, pushed from a 3.3 V reference supply)
   is stable at every corner (row neggm_limit); the planted fault
   neggm_limiter_on_en (both limiters' gates on en) gives 1218 mV there
   (signoff sim osc, ff_cold). The window at ff_cold is narrow for stage 2:
   limit 122 uA against an onset of about 125-135 uA.
12. **Two sizes of the kit's NMOS model give nonsense currents.** While
   sizing the limiters: 9 fingers of 0.74 um at L=0.25 carried 44 uA/um,
   twice the 20 uA/um of 10 fingers of the same width; 0.6 and 0.63 um
   fingers at L=0.25 stopped the run (BSIM4 'Fatal: Dsub is negative' at
   ss_hot) or gave 116 uA/um. Cause: the kit's model bins for narrow fingers
   at L=0.25 (a single device at Vgs 0.88 V, Vds 0.3-0.5 V, tt, ff_cold,
   ss_hot). Fix: the limiters use 1.26 um fingers at L=1, the mirror 1 um
   fingers at L=1, where 1, 2, 9, 10 and 12 fingers agree per um within 5 %.
   Also, a single finger carries about 17 % less per um than 12 fingers of
   the same width at L=0.25 (the kit's finger-count stress terms); the 6:1
   and 4:1 mirrors (2 against 12 and 8 fingers at L=1) copy about 6.6:1 and
   4.4:1, likely for the same reason (not isolated).
13. **With en low the shunt sank the outside iq reference** (power bench,
   ff_hot, references left on: 36.6 uA off current). Cause: with the limiter
   off the floating pin pulled ri up through the diode, and ri is the shunt's
   gate. Fix: an enable switch in series with the shunt: 0.35 uA at ff_hot,
   the first cut's figure. The iref input got footers under its diode and
   its copy (matched, so the copy ratio holds) in place of the pull-down
   that sank the reference (first-cut review FC4).

14. **A 2.5 GHz common-mode oscillation at codes 0** (crossings, schematic).
   `make crossings CROSS_VIEW=schematic` at 5b2bb0f: no_oscillation missed
   at ss 1.62 V -40 C res/cap low (370 mV), ss 1.62 V 85 C res/cap low
   (337 mV) and ff 1.62 V 85 C res/cap low (51 mV); `signoff sim osc
   --schematic` at 5b8627f: ff_cold 181 mV. Only in the osc bench's run B
   (codes 0, iq at IQ_MAX), both outputs together (differential peak about
   1e-8 mV): purely common mode, caught by the per-output figure of FC2.
   Cause, found by elimination on copies at ss 1.62 V -40 C res/cap low, run
   B alone: tank 2's common mode reached the stage-2 cascode gates, the
   shared ncas line (0.5 pF of decoupling, about 130 ohm at 2.5 GHz) and the
   stage-1 cascodes, and came back through tank 1's common mode and the
   stage-2 input pair; neither the neg-gm cell (iq2 = 0: still oscillating)
   nor the buffer (follower gates replaced by their 25 fF: still
   oscillating) is in the loop. Codes 0 and cap low leave the tanks the
   least capacitance. With the drawn stage 1 extracted all six crossings
   already passed (its wiring adds tank capacitance), but that margin was
   layout's, not design's. Fix: stage 2's cascode gates on a local RC from
   ncas (2 kohm, 1 pF, 2 ns): on the schematic the six crossings and the
   five corners pass no_oscillation (worst 1.9e-4 mV), over 10 mismatch
   samples a corner too (worst 2.2e-4 mV); wake-up at ss 1.98 V -40 C went
   from 268 to 199 ns; the ac figures did not move. The case stays as the
   no_oscillation row at every crossing in signoff/crossings.toml.
15. **The drawn tank 1 sat 4.3-4.8 % lower than the schematic** (stage1
   bench, codes 3: 823 against 861 MHz at tt; signoff run
   signoff/kt_stage1.toml, extracted). Cause: the drawn tank wiring is about
   0.15 pF a side (make pex: tp 153 fF, of which 33 fF to tn, which counts
   twice in the differential mode, and about 30 fF from the metal over the
   bank's plates to each bit's bottom plate), against the 30 fF estimate the
   schematic carried. In the chain (signoff sim ac, extracted) the ss
   corners then tuned stage 1 to code 0 with the pole still 8 MHz low and
   the ff corners to code 4. Fix: the fixed tank capacitor from 19.65 to
   18.4 um a side (0.78 to about 0.68 pF differential), which puts the ss
   corners at code 2 and the ff corners at code 6 with the extracted stage
   1. At 18.25 and 18.3 um the generator's contact array left contacts
   narrower than Magic's MIM contact rule (via3.1 + 2 x via3.4) allows;
   18.0, 18.4 and 18.5 um pass. The schematic of stage 1, which has lost its
   estimated wire loads (LVS compares it with the layout), now tunes its ff
   corners to code 7 with the pole above target: its figures are for
   comparison only. Two slips met while drawing: the input pair's gate bars
   crossing its guard ring's fully contacted side shorted gp to vss in LVS
   (fix: partial contact coverage on that side); and Magic dropped an
   instance that was moved, in two steps, onto an identical copy (fix: each
   placement is one `move to`).
16. **The first enable model ran ahead of the chain.** The model's gain
   first rose as s^3 from the enable edge, with tau set so that its 1 dB
   time matched the chain's. With stage 2's gate bias slowed (the planted
   fault stage2_gate_bias_slow; signoff sim ook, tt, on a copy) the chain's
   envelope was 0.15 of its settled value at the strobe (350 ns) and the
   model's 0.52: the record passed on the model while the chain would have
   missed its 1s. At every corner the chain's wake-up is a delay (nothing
   for about 100 ns while the bias lines charge) and then a rise (signoff
   sim model, five corners: half-amplitude at 100-166 ns, 1 dB at 142-221
   ns). Cause: a first-order rise from zero has no delay. Fix: each stage's
   transconductance follows h(s), zero until s passes son and one at s = 1;
   tau and son are fitted so that the model's half-amplitude and 1 dB times
   both match the chain's (son 0.87-0.97, tau 23-34 ns). The fault's
   record then misses all 32 ones.
17. **The record took 12 minutes** (signoff sim ook, tt). Cause: white noise
   from trrandom at a 50 ps step, as wide as the 900 MHz carrier needs,
   puts a breakpoint every 50 ps through the 64 us record: 6 million time
   points. Fix: the noise is narrowband about the carrier, nI cos + nQ sin
   with nI and nQ from trrandom at 1 ns a step (density droop 0.09 dB at
   +-80 MHz, where the tanks have passed most of it): 2 minutes for the
   whole bench, fit included. The record's check: the rms of the load
   voltage over its 0 bits' windows, 2.70 mV against the 2.81 mV that .noise
   and the model's gain give.
18. **The bias fast start, removed, did not slow the wake-up enough to
   plant a model fault.** Without XBST (signoff sim ook, tt, on a copy) the
   fitted tau went from 57 to 63 ns (first enable model) and the record
   still read every bit: the 160 uA stack charges the coupling capacitors
   nearly as fast alone (failure 2: the fast start took 17 ns off at tt).
   A stack ten times weaker (its PMOS at 3.2 um) cut the gain by 20 dB and
   still passed the record, because the slicer's threshold is referred to
   the noise at the output, which falls with the gain. The planted model
   fault is stage 2's gate bias at 100 kohm (a ten times slower gate bias
   after enable): the chain's half-amplitude time 450 ns, the record 32
   bits wrong. (Since replaced: failure 24. The threshold no longer follows
   the noise: failure 25.)

19. **The drawn stage 1 lost gain and noise figure to its wiring resistance**
   (design review RV1, RV2). With stage 1 as drawn at b6d3961 extracted R+C,
   stage 1 alone (stage1 bench: codes 3, iq1 10 uA, 100 ohm source) read
   23.5 / 21.5 / 23.5 / 24.9 / 22.5 dB and NF 5.46 / 6.28 / 4.54 / 4.72 /
   6.45 dB (tt, ss_hot, ss_cold, ff_cold, ff_hot) against 26.8 ... 25.4 dB
   and 3.67 ... 4.60 dB C only. Causes (from the drawn geometry and the kit's
   sheet values): the 5.6 mA tail returned through one 0.5 um metal2 rail to
   one vss port (about 11 ohm, the tail's current down a third, and 11 mA/um
   against the kit's 2.8); the gates were fed through single cuts and 0.3 um
   bars along 52 um rows (25-30 ohm a side against the 50 ohm source), and
   each 5 um finger, contacted at one end (the kit's generator alternates the
   pads at L = 0.15), added its poly; the bank bits sat behind about 30 ohm.
   Fix: layout/kt_stage.tcl draws both stages with every budgeted path summed
   and asserted: a 4 um metal3-and-metal4 vss band with a port at each end,
   the tail's sources onto it through a via2 array (0.49 ohm); the pair in
   two rows of 2 um fingers (130 a device: 366 ohm a finger with its poly
   contact, 2.8 ohm a side) with metal3 gate straps on both sides of each row
   (3.6 ohm a side, the sides within 0.1 %); cs, cp and cn on metal4 columns
   with via3 onto metal3 straps; via arrays from the cascode drains into the
   tank band; bank tracks of 2.5 um and 1.2 um stubs (3.9 to 4.8 ohm a bit
   besides the switch). Each figure is in build/layout-kt_stageN.log.
20. **The first redraw still lost 1.5 dB R+C, and its gate straps added 0.12 pF
   across the input.** Stage 1 redrawn (stage1 bench, tt): 24.6 dB R+C
   against 26.0 C only, NF 4.34 against 3.93 dB. Ablation on the R+C netlist
   (each net's resistors scaled to a thousandth in turn, tt, 41 AC points):
   the bank's a/b nets gave back 0.53 dB, the tank nets 0.35 dB, vss 0.29 dB,
   cs, cp and cn 0.28 dB, the gate nets 0.20 dB of noise figure; all of them
   1.47 dB and 0.41 dB. Fix for the tank: fixed capacitor XCT, which carries
   half of the tank's capacitive current, reaches the edge strips by 8 um of
   metal5 (2.1 um before) and a via4 array (one cut before), and the strips
   are 10 um (tank band 0.80 ohm from 1.09). C only, the chain's noise
   figure rose 0.2-0.4 dB against the old drawing (3.96 / 4.94 dB at tt /
   ss_hot in the CI run of f4d00d5, against 3.73 / 4.58 dB at 05d0e1a; the
   architecture's budget at ss_hot is 5 dB): the gate nets carried
   373 fF of wiring, 70 fF of it between gp and gn (inner and outer gate
   straps of one side of a row 0.3 um apart), which counts twice across the
   differential input and divides the signal at the gates. Fix: the outer
   straps 1.1 um off the inner ones (gp to gn 51 fF). What is left of the
   R+C loss, and where it comes from, is in the README's R+C table
   (make rc).
21. **With R+C the stage-1 bench's operating point at ff_cold ran for over 20
   minutes** in gmin stepping (21,000 resistors; the other corners converged
   in one or two). Fix: rshunt = 1e12 ohm in the R+C configurations (1e-12 S
   a node against the tanks' 1e-3 S); ff_cold then converged. The stage-1
   deck also takes its 900 MHz gain from the pole sweep (2 MHz steps), so
   that each R+C run solves two operating points instead of three.
22. **Stage 2's drawn tank sat 5.5 % low** (stage2 bench, C only, tt: pole
   900 MHz at code 3 against 952 MHz on the schematic). Cause: the drawn
   wiring, about 0.22 pF a side on a 1.88 pF tank. Fix: its fixed capacitor
   XCT from 18.14 to 16.55 um (0.67 to 0.56 pF): pole 955 MHz; in the chain
   (signoff sim ac, both stages extracted C only) the corners tune stage 2 to
   codes 1 to 6 and stage 1 to codes 1 to 5, a spare code at each end of
   both banks (the CI run of f4d00d5: stage 1 at 1 / 2 / 4 / 5, stage 2 at
   1 / 3 / 5 / 6 over ss, tt, ff_cold, ff_hot).
23. **Stage 2's local-RC resistor touched row A's vss rail** (LVS: ncl shorted
   to vss). Cause: the resistor's top contact head reaches 1.05 um above its
   terminal, and row A's rail sat 1.2 um above the ncl line. Fix: in stage 2
   row A stands 2.4 um above the ncl line.
24. **Planted faults that patched stage 2's cell no longer fit a drawn stage.**
   stage2_gate_bias_slow changed stage 2's gate-bias resistors and
   neggm_limiter_on_en stage 2's neg-gm instance; with stage 2 drawn, a patch
   of its cell leaves the layout as it was. Fixes: the wake fault moves to
   kt_bias (vg_line_slow: the vg line through a stray 20 kohm, the gate bias
   of both stages settling through it; signoff sim ook on a patched copy, tt:
   tau 159 ns, 32 bits wrong); neggm_limiter_on_en and neggm_past_loss patch
   kt_neggm and rebuild the layout (build = make layout), which follows the
   cell, so both drawn stages carry the slip; LVS of both stages matched on
   the patched copies.
25. **The record could not fail on gain** (design review RV4). The slicer's
   threshold was twice the model's output noise, which falls with the gain,
   so a chain 20 dB down still read every bit (failure 18). Fix: the
   detector's input noise (20 nV/rtHz, 0.63 mV rms) and offset (5 mV) are
   stated bench parts, and the threshold is fixed in volts between the
   offset and the nominal 1 at -70 dBm (10 mV), so a 1 at -70 dBm needs about
   35 dB from the source (signoff sim ook, tt, model). A tail-mirror slip in
   kt_bias that costs 12.0 dB (planted fault stage2_tail_mirror_slip) gives
   32 bit errors, and one that costs 8.8 dB (on a copy, not planted) too.
   make ook's lowest level with no bit error is -74 dBm for that detector.
26. **The neg-gm limit sat above the onset for coils of Q 9.4** (design review
   RV3). Osc run C at ff_cold, codes 0, 10 x IQ_MAX, coils at 9.0 ohm: 45.9
   mV. Cause: the L = 1 limiter passed the most current at ff_cold (28.1 uA),
   where the gm per unit of current is highest and the onset lowest. Fix: a
   3 um over 2 um stack at L = 0.25 on nb (the knee 19.6-26.8 uA over the
   corners, 23.3-28.1 before): the stage-1 limit at ff_cold from 182 to 155
   uA, and ss_hot still reaches its designed Q (tail 136 uA against the 125
   uA it needs). The coil window stated: Q 6.8 to 9.4 (12.5 to 9.0 ohm); at
   12.5 ohm and ss_hot Q1 reaches 8.40 at full scale, gain 37.8 dB, passband
   drop 0.91 dB (a scratch ac deck, extracted stage 1 C only, not a row). The
   row's margin rests on the drawn tank's capacitance: on the schematic run C
   gives 0.154 mV.
27. **With both stages extracted the chain's transient benches ran past their
   10 minutes** (signoff sim wake osc, five corners, on signoff/kowtune.toml,
   no figure: each run stopped at its time-out). Cause: Magic extracts each
   gate finger as a device of its own; the redrawn stage 1 has 395
   transistors (its schematic 45) and stage 2 137, where the previous chain
   simulated 229 for stage 1 and stage 2's schematic. Fix: the chain
   simulates the C-only extraction with each transistor's parallel fingers
   as one device of the summed width and finger count
   (layout/merge_fingers.py: same model, gate, bulk, length, finger width
   and source/drain pair; junction areas summed): 34 and 34 transistors,
   signed off through the configuration's extracted key, which signoff
   matches against the schematic. Against the unmerged netlist (signoff sim
   ac noise, C only): gain 41.61 / 37.83 dB against 41.62 / 37.79 dB at tt
   and ss_hot, noise figure 3.96 / 4.94 dB against 3.93 / 4.91 dB (the
   summed junction areas); wake at tt 176 s (t_wake 201 ns) where the
   unmerged run had not finished in 10 minutes. The R+C configurations use
   Magic's own netlist, finger by finger.

28. **The scaled halves of the bias copies lost current in normal mode**
   (signoff sim ac noise power, tt, both stages extracted C only). With the
   halves that low power switches off on vddl behind a 10 um PMOS switch
   (XLP), normal mode gave 40.95 dB, a noise figure of 4.07 dB and 16.58 mW,
   against 41.61 dB, 3.96 dB and 17.5 mW before the modes. Cause: the
   switch's resistance, about 0.2 kohm at the halves' 50 uA, took about
   10 mV off the Vgs of half of each copy, in moderate inversion several
   per cent of its current. Fix: XLP 40 um (about 2.5 mV): 41.41 dB, 4.00 dB,
   17.31 mW. kt_atten, off, costs 0.01 dB of noise figure (3.99 dB with it
   left out of the same chain at tt).
29. **The neg-gm limit moved with low power, and no row of the
   specification's kind saw it** (signoff sim ac_lp noise_lp, tt and ss_hot,
   on a copy with the limiters on the tail lines, as before the modes). With
   the tail lines halved the limiters pass half as much: the trim search ran
   iq1 to 19.8 uA (IQ_MAX 20) and stopped at Q1 9.12 (tt) and 9.45 (ss_hot)
   against the designed 10.5, yet the gain stayed at 32.1 and 32.7 dB and the
   noise figure at 5.13 and 6.11 dB, within the low-power rows. Cause: the
   limiters read the tail's line. Fix: their own line nl in kt_bias (a port
   of each stage, drawn to the left edge), which lp leaves as it is: Q1
   10.48-11.2 at the five corners in low power; the project row tank1_q_lp
   (>= 10.3) and the fault lp_limiters_on_tail_line guard it.
30. **The high-linearity IIP3 read a floor at the iip3 bench's levels**
   (signoff sim iip3_hl, tt). From -55 dBm the IM3 slope was 2.18 (products
   at -100 dBc), from -45 dBm 3.52 (-87 dBc): with 15 dB of gain the 20 mV
   output tone carries a product of about 1 uV, within the transient's
   accuracy at reltol 1e-5, yet above the empty bins, so the 60 dB floor
   check passed it. Fix: the levels start at -35 dBm in high linearity
   (iip3_start, the bench's lowest level, a parameter): slope 3.16, IIP3
   -4.05 dBm, IM3 -61.9 dBc at -35 dBm.

31. **A 50 ps step moved the wake bench's settled gain** (signoff sim wake,
   five corners, on copies of the deck while cutting its cost). At 50 ps
   (22 points a 900 MHz cycle) the settled gain moved 0.073 dB at tt and
   0.052 dB at ff_cold against the 25 ps deck, past the 0.05 dB taken as
   "does not move"; the error grows about as the step squared. Fix: 40 ps, the
   longest step under 50 ps that fills the 10 ns I/Q window with whole points
   (250): within 0.040 dB and 0.39 ns at every corner, and the run cut to
   1.02 us (the amplitude within 0.0003 dB of its 1.8-2.0 us value from 0.8 us
   on): 27-30 CPU-s a corner against 67-75 (benches/wake.sp's header).
32. **The record stopped running when kt_ctrl gained its mode outputs**
   (signoff sim ook, tt). Cause: the d_cosim wrapper grew to 11 output bits
   (lp, hl) while the record deck still declared 9 digital nodes. Fix: the
   record's ACTL line lists lp and hl, and the record checks both pins
   through the record (lp high in the low-power record, low in normal mode;
   hl low in both): writing 0x01 in the low-power record fails the bench.
33. **The high-linearity enable fit converges slowly at ff_cold** (signoff
   sim model_hl at the four corners other than tt, outside CI: 26 of its 40
   model runs, against 4-12 in normal and low-power mode). Cause: the outer
   search on son is fed -1 dB-time errors that carry up to +-1 ns from the
   inner search's half-time tolerance. Not changed: the high-linearity fit
   runs at tt in CI (gain_error_db 0.028 dB there, 0.022-0.031 dB at the other
   corners), and the fault vg_line_slow relies on the fitted enable as it is.

34. **The modes' logic raised the off current from 0.33 to 0.58 uA** (make
   test on the working tree, row current_off at ff_hot; limit 2 uA, the
   architecture's budget 0.5 uA). Cause: static CMOS at L=0.15 that sees the
   supply while the chip is off: kt_atten's gate driver (hl low, its PMOS
   4 um and NMOS 0.5 um off: 0.15 uA, signoff sim power with kt_atten left
   out) and the NOR that makes eng in kt_bias (its PMOS 2 um off with enb
   high: about 0.1 uA). Fix: the driver at L=0.5 (hl is a static pin) and the
   NOR's PMOS pair at L=0.35, 4 um (the PMOS threshold 1.0 V): 0.337 uA; the
   wake-up at tt unchanged (201.6 ns), the hl step unchanged (19.48 dB at tt).

35. **The model and record benches failed in a clone whose path had capitals**
   (`bash .ci/run` on a clean clone under /tmp/tmp.Gze1HclE02: rows model_gain,
   model_gain_lp, model_gain_hl, ook_record and ook_record_lp gave no value,
   and the two record faults could catch nothing). Cause: ngspice lowercases
   the value of `set` and the strings of a `.model` line: the model bench's
   chain deck named its run folder through `set md_dir = "..."`, so wrdata
   wrote to /tmp/tmp.gze1hcle02/..., and the record's d_cosim was handed a
   lowercased path to kt_ctrl's compiled bench. Earlier clean-clone runs passed
   because their mktemp names happened to have no capitals. Fix: `setcs`, which
   keeps the case, for the folder; the record deck names the compiled bench
   without a path and runs in its own folder (a copy in each sweep record's
   folder). Checked with signoff sim ook, model_hl and ook_lp (the sweep) under
   build/W_CaseTest.

36. **The first drawn core shorted tp1 to tn1 and tp2 to tn2** (signoff extract on
   signoff/kt_core_c.toml: "the ports tp1 and tn1 are shorted"). Cause: where one tank
   line dips to metal4 under the other's coil stub, the metal5 pieces either side were
   drawn as line segments whose ends grow by half their width, so each reached across
   the crossing line. Fix: a dip draws its own metal5 ends, 2 um clear of the crossing
   line (metal5's spacing is 1.6 um), with its via4 arrays beyond them.
37. **The same run shorted vdd to hl and stage 1's nets to each other.** Cause: the core
   script took stage 1's vss port position from one label (`findlabel` finds the
   first) and, the stage being mirrored, drew the left end's stub across the whole
   stage on metal4 at the band's height. Fix: the stubs start at the stages' outline
   edges, which the script reads from the leaves. The vdd-hl short was kt_atten's two
   supply feeds crossing on metal2 under the band; hl now runs above vdd there.
38. **Tank 1 touched stage 2's gate plates** (LVS: "port tp1 ... also has 1 nfet_01v8
   gate"; two coupling capacitors shorted). Cause: the line's metal5 riser ran 1.5 um
   into stage 2, whose coupling capacitors' gate side is a metal5 plate starting at
   its bottom edge. Fix: the riser's metal5 stops 3 um under the stage; via4 and via3
   arrays take the line down to the input plate's metal3.
39. **kt_bias's and the buffer's wells were not on vdd** (LVS: an unmatched net of 32
   PMOS bodies). Cause: the joins from their vdd strips to the vdd strap were 1.5 by
   1.6 um, and the via arrays, inset 0.4 um a side, held no via4 cut. Fix: joins 5 by
   2.4 um (two cuts each), within the strips' height.
40. **The core's first DRC**: metal4 spacing between the first column and the stage
   ports' via pads (the columns start 2.5 um off the stage), metal2 notches at the
   vdd and vg jogs (segments now overlap at the corners), metal5 spacing where the
   buffer's input lines entered it 10 um wide (now 2 um wide for the last 4 um), and
   capm.11, kt_atten's metal3 within 1.34 um of stage 1's coupling capacitors (kt_atten
   now sits 2 um below stage 1, its input lines bridged across). `signoff run
   signoff/kt_core.toml`: DRC zero in KLayout and Magic.
41. **The trim search lost its probes.** Cause: it read each stage's tank-to-gate
   ratio at x1.xs1.gp; in the extracted core the gate is Magic's flat net xs1_gp
   (x1.xc.xs1_gp), in the schematic x1.xc.xs1.gp, and a name that is wrong in either
   view fails the deck. Fix: the search reads stage 1's tank against the input pins
   and stage 2's against tank 1, the core's own ports: each gate takes a capacitive
   share of that drive (4 pF against the gate's capacitance), flat over the sweep, so
   the ratio's pole and Q are the tank-to-gate ratio's. The model bench, which fits
   the gates' voltages themselves, names them as the netlist it is given has them
   (benches/model.py).
42. **With the core drawn, tank 1 sat a code and more low** (ac, extracted core, before
   the change: ss corners at code 0 with tank 1 at 830 MHz, against the 850 MHz pole).
   Cause: the lines from tank 1 to stage 2 (about 270 and 425 um of 10 um metal5) and
   the balance plate add about 0.11 pF a side, and tank 2's lines and the buffer's
   gates about half a code. Fix: the fixed capacitors re-centred, stage 1's XCT 18.4 ->
   16.9 um, stage 2's 16.55 -> 15.5 um (codes chosen after it: the README).
43. **The tank pairs differed by 4 % (tank 1) and 12-28 % (tank 2) in the first core.**
   Cause: tn1 runs over stage 1 and tp2 over stage 2 to reach the far input, 150 um
   more line each. Fix: a metal5 balance plate on the shorter line, sized from Magic's
   metal5 values and trimmed once from the core's extraction (layout/kt_core.tcl, TRIM1
   and TRIM2): tank 1 0.19 %, tank 2 0.51 %.

44. **kt_atten's shunt drawn at 64 um missed its step** (signoff run
   signoff/kt_atten.toml, R+C: 17.6 ohm at tt against the schematic's 11.9, 14.70 dB
   at ss_hot against the 15 dB row). Cause: Magic's extraction gives each finger's
   source and drain about 43 ohm (licon and local interconnect along the 4 um strips),
   about 5.1 ohm across the pins; the drawn metal adds 0.6 ohm; the schematic's model
   has no contact resistance. Fix: the shunt widened to 96 um, 24 fingers: 12.0 ohm
   drawn at tt, 19.4 dB; 17.5 dB at ss_hot. Off, it puts about 63 fF across the pins
   (42 fF at 64 um).
45. **kt_buffer's 2 pF drain capacitor as one 31.5 um MIM broke LVS.** Cause: the kit's
   generator draws at most 30 um a side, and the drawn top plate did not join dd. Fix:
   2 x 2 units of 15.75 um; netgen merges parallel MIMs by area.
46. **kt_buffer's MIM legs and kt_atten's driver stack failed DRC** (capm.11, capm.2b,
   metal3 spacing; m3.3cd, m4.5ab). Cause: the MIM's vss legs were drawn into its
   bottom plate under capm, and the hlg via stack sat 0.33 um from the 3 um inn strap
   (metal over 3 um wide needs 0.4 um). Fix: metal3 over the whole plate with the legs
   ending at its edge; the stack moved 0.48 um away.
47. **The stages' antenna diodes first simulated as 0.95 mF.** Cause: the kit's diode
   subcircuit takes area in um2 and perimeter in um, as Magic extracts it (area=1
   perim=4 for 1 um2); written as area=1e12, ngspice with the combined library made it
   0.95 mF drawing 2 mA at 0.9 V. LVS passed either way, so only a simulation showed it.
   Fix: area=1 perim=4 in both stages' cells.
48. **The drawn blocks' planted layout faults could not be caught once the core joined
   make layout.** Cause: a stage's planted wrong connection made the core's extraction
   (its LVS against cells/kt_core.spice) fail, so the fault's build failed before the
   stage's own LVS could catch it. Fix: those faults build with `make draw` (every block
   and the core drawn, nothing checked); make layout runs the checks.
49. **Stage 1's gp and gn differed by 3.6 %** (design review, minor). Cause: with the
   inner gate strap's device alternating by row, gp's outer straps faced both outside
   neighbours, the tail's gate bar (nb) below and the cascodes' gate bar (ncas) above:
   gp-vss +5 fF, gp-nb 2.2 fF, gp-ncas 1.9 fF. Fix: point-symmetric pair rows and 1 um
   more clearance: 0.03 %.
50. **The bank plates differed by up to 4.5 % a bit** (core extraction, make layout).
   Cause: with the tracks stacked a2 b2 a1 b1 a0 b0, b_k lay beside a_(k-1) and g0 while
   a_k had no mirrored neighbour. Fix: each bit's pair between vss shield tracks: 0.03
   to 2.1 %.
51. **The bank's R+C loss is in the switch terminals, not in the a/b tracks** (design
   review DS4 put it in the tracks). Measured on stage 1's R+C netlist at tt (stage1
   bench, extracted netlists scaled on copies): the a/b wiring's resistors at a
   thousandth buy 0.02 dB (24.754 -> 24.778 dB), the resistors from each switch
   finger's terminal into its strip (Magic reaches a finger's terminal through about
   two contacts: 91 ohm for XS0's single 7.5 um finger; a0 93.9, a1 46.5, a2 9.2 ohm
   plate to switch) 0.51 dB (25.264 dB). So the switches were not moved beside their
   plates; the attempt that follows is on the fingers (signoff/pending,
   project:rc_vs_c_only).

52. **High linearity's IIP3 gave no figure with the core drawn** (signoff run
   signoff/kowtune.toml in the clean-clone CI of e8c7a81: iip3_hl not measured at tt).
   Cause: from -30 dBm a tone up, the 890 and 910 MHz bins, which the bench reads as its
   floor, hold a component 36-38 dB under the IM3 products that grows from the first
   window to the second (tt, the extracted core: 1.8e-6 -> 4.0e-6 V against 2.4e-4 V
   products at -30 dBm; 1.2e-5 -> 1.8e-5 V against 1.5e-3 V at -25 dBm; a settling time
   of 500 ns in place of 100 ns left it as it was), so the bench's 60 dB rule refused the
   level above -35 dBm, and -45 to -35 dBm gives an IM3 slope of 3.4. Its growth, about
   3 dB a dB of input, is that of a third-order product, but no third-order product of
   895 and 905 MHz falls at 890 or 910 MHz; it is not explained here. Fix of the
   measurement: the high-linearity deck takes a level whose products stand 30 dB above
   those bins (benches/iip3_hl.sp; 1.3 % at most on a product, 0.06 dB on the IIP3), the
   normal deck keeps 60 dB: -2.59 dBm at tt, slope 3.17, levels -35 and -25 dBm.

53. **kt_bias's first drawing copied 10-21 % more than its schematic** (signoff sim
   signoff/kt_bias.toml bias, R+C against --schematic). Cause: it drew every PMOS copy as
   2 um units where the cell gives 4 and 8 um fingers, and the kit's models bin on the
   finger width; LVS passed, the total widths agreeing. Fix: each copy drawn at the cell's
   own w and nf, one unit a side of the diode (common centroid by device): +3.4 to +6.2 %,
   all of it the line diode's own source contacts (96 ohm at 2 um, 3.4 mV at tt).
54. **kt_bias's first row compared unlike things.** A tail replica with no source
   resistance was held against a drawn diode with its own, so the diode's contacts read as
   mirror error; in the chain the drawn tail has contacts too (about 0.15 ohm in its
   fingers, 1.3 ohm to the stage's vss port), which put the drawn tail anywhere from +3.5 %
   to -3.2 % of the schematic at tt by what is counted. Fix: the row reads the match of nb1
   and nb2 into identical replicas (0 % in the schematic at every corner, 0.056 % drawn at
   worst, limit 1 %); the absolute current is printed, not gated.
55. **LVS kept kt_bias's dummy fingers** (33 PMOS against 30). Cause: netgen drops a dummy
   only when its gate sits on its strips' net, and the dummies' gates were on pg. Fix: each
   dummy's gate tied to its strips. A 0.6 um stub onto a 0.4 um track got no via3 cut
   (vddl open in LVS): the vddl track is 0.6 um.
56. **Planted faults of drawn blocks that patched a cell alone no longer reached the chain.**
   Cause: the chain simulates the extracted core, and the core's LVS refuses a cell that
   differs from its drawing. Fix: each such fault patches the cell and the layout script
   alike (a size the script reads from the cell needs the cell alone), built by make
   core-netlist; where a device is removed (the buffer's drain switch), its place is held
   so that nothing else moves.

57. **make typ (the schematic chain at tt) no longer tuned.** Cause: the fixed tank
   capacitors are centred on the drawn core's tanks (failure 42), whose wiring adds 0.3-0.5
   pF a side that the hand-written cells do not carry; in the schematic, tank 2's band lay
   above the trim search's 700-1100 MHz sweep at codes 3/3, and the search stopped
   ("stage-2 band edge outside the AC run"). Fix: make typ runs kt_core extracted C only
   (the chain's netlist ahead of the cells, so that its definition stands): 39.50 dB,
   4.05 dB, 191.4 ns at tt, the sign-off run's figures. The schematics carry no estimated
   wire loads.

58. **kt_core's own configuration extracted capacitance only**, though a drawn block is
   signed off R+C in its own configuration. Cause: its loop bench runs the trim search,
   24 AC runs a corner, and on the core R+C (38,314 resistors) each operating point from a
   cold start needed gmin or source stepping: 75-115 s at tt, and at ff_cold the search's
   first run was not done after 9 minutes (signoff sim on a copy set to "rc", one thread);
   at tt the search took about 5 minutes an AC run. Fix: parasitics "rc"; the loop bench
   (benches/loop_rc.py) runs the search on the chain's netlist (C only), then the loop
   deck on the core R+C held at the codes and iq it chose, with a .nodeset on every R+C
   node at its net's voltage from the C-only operating point, and KLU in place of
   ngspice's sparse solver: no corner needed stepping, 70 s wall and 265 CPU-s for the five
   corners (signoff sim signoff/kt_core.toml loop, -j 5). loop_db R+C -97.4 to -108.6 dB
   against -94.6 to -106.9 dB C only (limit -20 dB). Read beside it (an op on the R+C deck
   at tt, after the held run, against step 1's C-only op): every net within 31 mV of C
   only (iq1's pin +30 mV, stage 1's neg-gm mirror +26 mV, the tails' sources spread over
   8 mV, the bias lines 2-7 mV, the bias block's switched supply 10-15 mV lower), 9.28 mA
   from vdd against 9.59 mA.

## Bench notes

- ngspice's `if $a eq $b` on strings reads them as vector names; the decks
  compare plot names with `strcmp`.
- `meas` prints every result as `name = value`, which signoff would take as
  figures; the trim search and the ac figures use vector functions
  (vecmax, vecmin, comparisons, interpolation by index) instead.
- A voltage source's transient function can be altered only if the deck
  gave it one: the fixture's sources carry zero-amplitude sines.
- A current reference modelled as `i = I*(1 - exp((v(pin) - v(vrs))/0.05))`
  stopped the power bench's transient at its first time point; the fixture
  uses `I*tanh((v(vrs) - v(pin))/0.05)`, bounded on both sides.
- A planted fault that rewires a cell inside the drawn stage 1 (kt_neggm's
  limiter gates) makes its schematic differ from the layout in connectivity:
  the extraction then keeps only the top cell's labels, the trim search's
  probe of the stage-1 gate nodes (x1.xs1.gp) finds nothing, and the fault
  is a crash, not a catch. With both stages drawn, the neg-gm faults patch
  kt_neggm and rebuild the layout (build = "make layout"), which draws the
  patched cell: nets and sizes match again (failure 24).
- kt_ctrl's bench wrote 0xFF to every unused address; once ERRORS took
  address 0x5 that set it to 127 and gave 16 false wakes. The loop covers
  0x6 and 0x7 only, and ERRORS has its own write-and-check cases.
- d_cosim with Icarus maps its digital nodes onto one input and one output
  vector, the first node listed on the most significant bit (a two-node
  test deck: the constant bits of the output came out in that order);
  benches/kt_ctrl_cosim.sv wraps kt_ctrl so.
- ngspice 45 solves with its sparse solver unless told `.option klu`: the loop deck
  held at tt's codes on the core R+C took 485 CPU-s with it and 50 with KLU, the same
  figure to 0.001 dB. On that netlist a cold-start operating point needs about 280 Newton
  iterations at best (over the default itl1 of 100) and gmin stepping at other codes or
  iq; a .nodeset on every node from the C-only operating point lets Newton converge
  directly. `print all` in an op plot writes each node as `name = value`, and keeps a
  path's capitals. ngspice 45 runs no .noise with KLU ("Noise simulation is not (yet)
  supported with 'option KLU'"; make rc's noise bench at ff_cold on a trial): KLU suits
  AC and operating points only.
- A command bench's folder holds the model bench's curves (chain and model
  gain, envelopes): the datasheet's plots read them from the last sign-off
  run; benches share no results.

## Benches and cells: how each works

What the opening comments of the benches and cells said, moved here when each file
was cut to its title line. Figures quoted are those of the runs each paragraph
names; the current sign-off figures are in the README.

### benches/ac.sp

kowtune ac bench: gain at 900 MHz, passband drop and ripple over 860-940 MHz, -3 dB edges, the codes and iq the trim search chose, each stage's in-chain pole and Q (design review DR1, DR4), and the loss from the source's open-circuit voltage to the input pins at 900 MHz (pin_loss_db: about 0 dB in normal mode; kt_atten's step in high-linearity mode).

### benches/ctrl.sh

ctrl bench: kt_ctrl's self-checking Icarus bench (tb/kt_ctrl_tb.sv). Compiles rtl/kt_ctrl.sv and the bench into $SIGNOFF_DIR (build/ctrl when unset), runs it, and prints its two figures on stdout: failures = N failed checks unknown_outputs = N output bits seen x or z after the first reset The bench's FAIL lines go to stderr. A missing tool, a failed compile, a run that stops before its end (the bench's clk-cycle limit) or a figure line missing or unparsed exits non-zero with no figures.

### benches/envelope.ctl

envelope.ctl: the load's 900 MHz amplitude against time and the wake-up time, for the wake bench, the model bench's chain run and its model runs.

In: the differential load voltage vd, on a uniform grid (after linearize); variables env_w (points in the 10 ns window) and env_lo, env_hi (the settled window, s); the enable edge is at 20 ns.

Out: vectors amp (amplitude by I/Q over the 10 ns window that ends at each point, so each time is read late by at most 10 ns), te (the end of each window), aset (the settled amplitude: the mean of amp over the settled window) and t_wake_ns (the last time after the edge at which amp lies outside +-1 dB of aset); variable env_ok: 1, or 0 after a message (the settled window empty, or no tone: aset under 0.1 mV).

### benches/fixture.inc

kowtune bench fixture, shared by the tuned decks (included, not run alone). The chain, its supply, enable, references, codes and load. Codes, iq and en are sources so that the trim search changes them with `alter`. 100 ohm differential source: 50 ohm a side; gain is taken against the source's open-circuit voltage (1 V differential AC); the tone amplitude (0 here) is altered by the benches that need one. Load: 150 fF || 20 kohm a side to vss. Codes and en swing to {vdd}. iref, iq1 and iq2 are outside references on their own supply vrs (equal to vdd unless a bench raises it): each is a current source with a 50 mV compliance knee below vrs, so a pin that the chip lets float (en low) rises to vrs and draws nothing (design review FC4). Their currents are set in volts (1 V for 1 A) by VIREF, VIQ1 and VIQ2, which the benches alter.

### benches/flow.sh

flow bench: runs flow/run.sh on kt_ctrl into $SIGNOFF_DIR (build/flow when unset), then reads the flow's own final reports and prints setup_slack_ns, hold_slack_ns worst of the slow and fast corners after routing, extracted parasitics, 5 % derate route_violations detailed-routing DRC violations of the final route Any failed step, missing report or unparsed line: exit 1 and no figure.

### benches/iip3.sp

kowtune iip3 bench: two-tone input IP3 at 895 and 905 MHz, after the trim search, enabled from the start (no wake-up), at two input levels 10 dB apart. Each tone has P dBm of available power from the 100 ohm differential source (EMF Vpeak = sqrt(8 x 100 ohm x P), differential). At each level one transient from the DC operating point with the tones switched on at t=0: 100 ns of settling (the tanks' envelope time constant is about 4 ns; windows from 50 ns on gave the same products within 5e-5), then two windows of 200 ns each (one period of 5 MHz, the common divisor of the tones, the third-order products at 885 and 915 MHz and the empty bins at 890 and 910 MHz), read by a Fourier sum on the 10 ps grid of `linearize` (the step that the transient holds as its largest, so the grid is exact). On a behavioural cubic of -50.0 dBm IIP3 this control section read slope 3.000, -49.99 dBm. Levels: -85, -75, ... -45 dBm (iip3_start and four more 10 dB apart), from the bottom; a level whose products are within 60 dB of the larger empty bin (numerical residue, leakage, drift) is passed over, and the first two usable levels make the pair. The products of the first cut are third-order from -85 to -75 dBm (slope 2.97 from -85 to -80, 2.92 from -80 to -75, 2.75 from -75 to -70). From about -70 dBm on, tank 2's swing drives its negative-gm pair (weak to moderate inversion, a linear range of tens of mV) into limiting: the slope falls to 2.0 from -70 to -60 dBm and 1.2 from -60 to -50 dBm, with fifth-order products at -44 dBc; the first cut's -43.8 dBm at -60 dBm tones read that (design review FC3, design notes). Checks, each of which fails the deck with its cause (exit 1):

- the fresh plot and the grid (40001 points from 100 ns), the tones;

- settling: each product the same in both windows within 0.1 dB;

- two usable levels found;

- the slope: each product (lower 2f1-f2, upper 2f2-f1) rises 3 +- 0.3 dB for each dB of input between the two levels; otherwise the slopes and dBc are printed, iip3_dbm is not. iip3_dbm is extrapolated from the lower level, the worse side: IIP3 = P + (Ptone - Pim3)/2.

### benches/loop_rc.py

kt_core loop bench, R+C: the command bench loop of signoff/kt_core.toml (cell kt_core), run once a corner from the project's root with SIGNOFF_HEADER (models, corner, options), SIGNOFF_NETLIST (kt_core extracted R+C) and SIGNOFF_DIR (the run folder). It writes the loop deck (benches/loop.sp) twice around the header, a netlist of the core and the fixture:

1. on the chain's netlist of the core (build/extracted/kt_core.chain.spice: C only, fingers merged, as signoff/kowtune.toml simulates it), with the trim search, for the codes and iq; then the operating point at them, written by `print all`;

2. on kt_core extracted R+C, held at those codes and iq (set after the fixture: the search's held mode, one AC run), with a .nodeset on each R+C node at its net's voltage from step 1 (a net's pieces are NET__*; the core's ports lie outside it, as x1.NET or the bench's own nodes).

The nodesets only start Newton near the answer: tt gave loop_db -103.034 dB with them and without. Why held, not searched R+C: failure 58. Figures: step 2's (loop_db, fwd_900_db, rev_900_db, the held codes and iq) and step 1's loop as loop_c_db. A failed run, a missing figure, or a step 2 that ran more than one AC run prints no figure and exits non-zero.

### benches/model_chain.ctl

model_chain.ctl: the transistor chain's runs that the model is fitted from (benches/model.py writes the deck around it: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the coils, the top cell and the fixture). One corner, after the trim search:

1. AC, 600-1200 MHz on a 1 MHz grid: the differential node voltages that give the input admittance, the input network's and the coupling's ratios and each tank-to-gate transfer (written to chain_ac.txt as real and imaginary parts);

2. .noise at 900 MHz: the chain's differential output noise (source resistors noiseless, as in the noise bench);

3. the wake transient of the wake bench, shortened to 1.02 us on a 50 ps step: en steps up at 20 ns with a 100 uV differential 900 MHz tone at the input; the output amplitude by I/Q over a 10 ns window (chain_wake.txt), its settled value from 0.8-1.0 us, and the supply current (vdd and the references' supply), the output common mode and the voltages of the reference pins iref, iq1, iq2 over the same window; the energy drawn from both supplies in the first 350 ns after the enable edge (one duty-cycle window as the record programs kt_ctrl, WINDOW 7 at 20 MHz, turn-on included), printed with that window's length.

In: md_dir, the run folder (set by the deck). Any failed run ends the deck with exit code 1 and prints no figure.

### benches/noise.sp

kowtune noise bench: noise figure at 900 MHz from .noise, after the trim search. The source resistors are noiseless (noisy=0, in the fixture); the 100 ohm differential source's own noise at 290 K is added by formula: F = 1 + (differential output noise of the chain) / (|A|^2 * 4 k 290 K * 100 ohm), where A is the gain from the source's open-circuit voltage to the differential load voltage, from an AC run at the same point.

### benches/osc.sp

kowtune osc bench: no self-oscillation at full-scale negative gm (design review DR5, DR6; first-cut review FC1, FC2). The trim search picks the codes; then iq1 and iq2 go to full scale (IQ_MAX) and the input stays terminated in its 100 ohm. Each transient starts from the off state, with the outside references on (their pins float while en is low); en steps up at 20 ns. Kicks of 100 uA for 1 ns: differential into tank 1 at 300 ns and tank 2 at 320 ns, common-mode (into both sides at once) into tank 1 at 340 ns and tank 2 at 360 ns. The oscillation figure of a run is the largest of: the differential output's peak less its mean, and each output's (outp, outn) own peak less its mean, over 1.02-1.22 us (from 1 us after enable). The differential mean is printed apart as the offset. Window's end (CI time): each run lasted 1.52 us with the window 1.02-1.52 us; it now ends at 1.22 us (180 cycles of 900 MHz; a full period of anything above 5 MHz), its start, the specification's 1 us after enable, unchanged. The end hardly bears on the verdict: a mode that does not grow peaks at the window's start whatever its end, and one that grows is at 1.02 us already above its kick response (differential 30-48 mV, common-mode 12-16 mV in the runs below; checked >= 1 mV and >= 0.1 mV). Only a mode kicked below 1 mV that grows with a time constant of 0.37-0.50 us would have reached 1 mV by 1.52 us and not by 1.22 us. Measured with signoff sim signoff/kowtune.toml osc --corner C --samples 0, both stages extracted (C only), 1.52 us -> 1.22 us, at tt / ss_hot / ss_cold / ff_cold / ff_hot: vout_peak_mv 4.77e-5 / 1.75e-4 / 2.72e-4 / 7.27e-7 / 1.80e-6 -> 3.58e-5 / 1.29e-4 / 1.96e-4 / 5.87e-7 / 1.44e-6 limit_peak_mv 4.72e-5 / 1.74e-4 / 2.70e-4 / 7.20e-7 / 1.78e-6 -> 3.55e-5 / 1.28e-4 / 1.95e-4 / 5.81e-7 / 1.42e-6 CPU-s (user time of the whole signoff sim) 64.1 / 60.2 / 58.7 / 61.1 / 59.2 -> 54.9 / 46.4 / 47.3 / 52.9 / 48.4 the mismatch row at ff_cold (10 samples, -j 1): largest 1.20e-6 -> 9.63e-7 mV, 474 -> 397 CPU-s. Planted faults, on copies, 1.52 us -> 1.22 us: neggm_past_loss vout_peak_mv 389.29 -> 389.13 mV at ff_cold (at tt, ss_hot, ss_cold and ff_hot it does not oscillate with either end: 4.8e-5 to 2.7e-4 mV); neggm_limiter_on_en limit_peak_mv 1076.7 / 852.5 / 977.0 / 1180.5 / 1191.2 -> 1075.9 / 852.0 / 978.6 / 1181.0 / 1192.3 mV. The coil-window bench (benches/osc_coil.sp, which includes this deck) at ff_cold: coil_peak_mv 6.02e-7 -> 4.86e-7 mV, 56.3 -> 42.7 CPU-s.

run A: the tuned codes, iq at IQ_MAX run B: codes 0 (highest-frequency state), iq at IQ_MAX

run C: codes 0 with iq at 10 x IQ_MAX (200 uA) from references on a 3.3 V supply, so the pins really carry it: the neg-gm limit (FC1) vout_peak_mv is the larger of runs A and B; limit_peak_mv is run C's. Run C serves the neg-gm limit row alone, which has no mismatch samples: in a mismatch sample (the kit's MC_MM_SWITCH = 1) it is not run and its figures are not printed; runs A and B, which the mismatch row reads, always run. limit_extra_ua is the supply current that run C draws above run B: the extra tail current that ten times the full-scale iq still buys. With osc_tuned = 0 (the coil-window bench, benches/osc_coil.sp, which includes this deck) only runs B and C are run, at codes 0, and the trim search, which they do not use, is left out; the kicks are checked on run B, and coil_peak_mv, the larger of runs B and C, is printed in place of vout_peak_mv, peak_tuned_mv and offset_mv. With osc_limit = 0 (the high-linearity bench, benches/osc_hl.sp) run C is not run and limit_peak_mv and limit_extra_ua are not printed.

### benches/osc_coil.sp

kowtune coil-window bench (design review RV3): the osc bench's runs B and C (codes 0; iq1 = iq2 = IQ_MAX, then 10 x IQ_MAX from a 3.3 V reference supply) with all four coils at the top of the coil window the design states: a series loss of 9.0 ohm, Q 9.4 at 900 MHz (architecture, "Beyond the specification", "Coil window": Q 8 +- 15 % at least, 9.0 to 12.5 ohm). The least loss is the least damping: the neg-gm limit must lie below the onset there too. The whole deck is benches/osc.sp (its fixture, kicks, measuring and checks); only the two parameters below differ. ngspice keeps a parameter's last definition, so these follow the include. coil_peak_mv: the larger of the two runs' oscillation figures.

### benches/power.sp

kowtune power bench: supply power enabled and tuned (no input), and supply current with en low and the load connected, both from one transient. The run starts enabled at the tuned codes and iq; at 1 us en steps low. The outside references (iref, iq1, iq2) stay applied through the off window (design review FC4): with en low the chip lets their pins float, so they must draw nothing. Codes stay as tuned, driven from {vdd}. The supply current is the chip's supply (vdd) plus the references' supply (vrs), so the reference currents are counted while enabled and any current they push into the chip while disabled is counted too. p_on_mw is vdd times the mean of that current over 0.8-1.0 us; i_off_ua the mean over 2.8-3.0 us.

### benches/rc.sh

make rc: the chain's ac and noise benches with both drawn stages extracted R+C, beside the same benches as signoff/kowtune.toml runs them (C only, fingers merged), at the corners given (outside CI).

bash benches/rc.sh "tt ss_hot ss_cold ff_cold ff_hot" JOBS

1. C only: signoff sim signoff/kowtune.toml ac noise, each with its own trim search.

2. R+C at each corner, at the codes and iq that the C-only ac run chose there: with both stages extracted R+C an operating point takes minutes (21,000 resistors in stage 1), and the trim search solves about 25; a held point (the fixture's tune1_fix, tune2_fix, iq1_fix, iq2_fix, as make typ sets them) solves one. The R+C figures are those of the C-only trim's point: a search on the R+C chain would raise iq where the wiring took Q away, so they bound the wiring's cost from above. build/rc/CORNER/: the fixture with the held point, the two decks including it, and the configuration (signoff/kowtune.toml with each drawn stage's parasitics "rc", Magic's own netlist in place of the merged one, rshunt as in kt_stage1.toml, 90 minutes a run: at ff_cold one operating point takes several).

3. Prints signoff's figure lines of every run, labelled, and writes build/make-rc.txt: a first line naming the run, then gain and noise figure at 900 MHz, C only beside R+C, a corner a line. Any missing figure stops it with exit code 1.

### benches/stage1.sp

stage1 bench: stage 1 alone at its pole, for signoff/kt_stage1.toml (extracted stage 1). Stage 1 with its two tank coils (kt_coil, 15 nH to vdd on tp and tn), biased by kt_bias, loaded by stage 2's input: a whole kt_stage2 instance with its own tank coils, so that tank 1 sees stage 2's coupling caps, gate capacitance and 10 kohm gate bias exactly as in the chain (an explicit model of that input would be one more thing to keep in step). Codes held at 3 (t0 t1 high, t2 low) in both stages, iq1 and iq2 held at 10 uA (half of IQ_MAX); no trim search: the row reads the stage as drawn, not as tuned. Input: the 100 ohm differential source (1 V open-circuit AC, 50 ohm a side, noiseless: its noise at 290 K is added by formula, as the chain's noise bench does). Prints: gain_pole_db |v(tp)-v(tn)| / |v(inp)-v(inn)| (from the input pins) at the peak of a 2 MHz-step AC sweep from 700 to 1100 MHz, and the pole frequency; nf_db the noise figure at 900 MHz from the source to the tank (tp - tn): F = 1 + (tank noise) / (|A|^2 * 4 k 290 K * 100 ohm), A the gain from the source's open-circuit voltage, .noise and AC at the same point. The tank's noise holds stage 1's own (pair, tail, cascodes, gate bias, bank, neg-gm, wiring), stage 2's gate bias and the coils'. A peak at either end of the sweep, or a failed run, prints no figure.

### benches/stage2.sp

stage2 bench: stage 2 alone at its pole, for signoff/kt_stage2.toml (extracted stage 2). Stage 2 with its two tank coils (kt_coil, 15 nH to vdd on tp and tn), biased by kt_bias, loaded by the buffer and the detector load (150 fF || 20 kohm a side), as in the chain. Codes held at 3 (t0 t1 high, t2 low), iq2 held at 10 uA (half of IQ_MAX); no trim search: the row reads the stage as drawn, not as tuned. Input: 1 V differential AC straight onto inp / inn (ideal sources: in the chain tank 1 drives them through the stage's own coupling caps). Prints the gain at the pole, |v(tp)-v(tn)| / |v(inp)-v(inn)| at the peak of a 2 MHz-step AC sweep from 700 to 1100 MHz, and the pole frequency. A peak at either end of the sweep, or a failed run, prints no figure.

### benches/tune.ctl

tune.ctl: the trim search, on the whole chain, that every tuned deck runs for its own corner (benches share no results).

In: the fixture's .csparam vectors: vddv (supply), iqmaxv (IQ_MAX, A), fix1 fix2 (a code 0..7 to hold, or -1 to search), fixi1 fixi2 (an iq in A to hold, or -1 to search), modehl (1 in high-linearity mode).

Out: the bench's code and iq sources left at the choice; variables tn_c1 tn_c2 tn_i1 tn_i2; printed as tune1, tune2, iq1_ua, iq2_ua and tune_ac_runs.

Steps (about 25 AC runs, `alter` on the sources, no reset; one run when the codes and both iq are all held):

1. one run at codes 3/3, iq at half scale; each stage's pole and Q are read from its tank-to-gate ratio in the chain;

2. two code corrections toward the designed poles (850 and 948 MHz), at 2.5 % of f a code;

3. six bisection steps of iq1 and iq2 together toward the designed Q (10.5 and 11.0), between 0 and IQ_MAX, never above;

4. the nine code pairs around the result, each scored by its worst margin on gain (>= 30 dB at 900 MHz; 10 dB in high-linearity mode) and passband (drop <= 3 dB);

5. six bisection steps again at the best pair, and the better of the two. the bench's supply, IQ_MAX and held codes and iq, from the fixture's .csparam lines

### benches/tune_run.ctl

tune_run.ctl: one AC run of the whole chain for the trim search (tune.ctl).

In: variables tn_c1 tn_c2 (codes 0..7), tn_i1 tn_i2 (iq in A), tn_vdd, tn_gt.

Out: tn_f1 tn_q1 tn_f2 tn_q2 (each stage's in-chain pole and Q, read from its tank-to-gate ratio), tn_g (gain at 900 MHz, dB), tn_drop (largest drop below the peak from 860 to 940 MHz, dB), tn_m (worst margin on the gain and passband rows, dB; the gain row's limit is tn_gt, set by tune.ctl). A run that leaves no fresh plot (a failed operating point) ends the deck with exit code 1.

### benches/wake.sp

kowtune wake bench: enable edge to gain within 1 dB of its settled value, with a 900 MHz tone at the input. The trim search runs first (enabled, AC); then en steps up at 20 ns from the off state, and the run lasts 1.02 us at a 40 ps step. The outside references stay on throughout, as in duty-cycled use (with en low their pins float at the references' supply: design review FC4). The output's 900 MHz amplitude is taken by I/Q demodulation over a 10 ns window (nine cycles) that ends at each time point, so each time is read late by at most 10 ns. The settled value is the mean amplitude over 0.8 to 1.0 us. t_wake_ns is the last time, after the edge, at which the amplitude lies outside +-1 dB of the settled value. Run length and step (CI time): the bench ran 2.02 us at 25 ps with the settled value over 1.8-2.0 us: 66.6-75.2 CPU-s a corner (user time of the whole signoff sim, extraction included); now 26.7-30.0 CPU-s. Measured with signoff sim signoff/kowtune.toml wake --corner C, both stages extracted (C only), at tt / ss_hot / ss_cold / ff_cold / ff_hot: 2.02 us, 25 ps: settled_gain_db 41.578 / 37.824 / 40.868 / 42.328 / 40.429, t_wake_ns 201.03 / 228.22 / 238.07 / 157.43 / 156.50 1.02 us, 40 ps: settled_gain_db 41.538 / 37.816 / 40.858 / 42.298 / 40.463, t_wake_ns 201.00 / 228.24 / 238.12 / 157.04 / 156.36 The amplitude is settled by 0.8 us: a 2.02 us run at 50 ps put the mean over 0.8-1.0 us within 0.001 dB of the one over 1.8-2.0 us and kept the amplitude within 0.0003 dB of it after 1.0 us, at all five corners; 1.02 us at 25 ps gave the 2.02 us figures to the last digit. The step moves the settled gain, about as the step squared (integration error): at most 0.040 dB (tt) at 40 ps, but 0.073 dB at tt and 0.052 dB at ff_cold at 50 ps, past the 0.05 dB allowed; so 40 ps, the longest step under 50 ps that divides the 10 ns window into whole points. Any failed step prints no figure and exits non-zero.

### cells/kt_bias.spice

kt_bias: bias generator with enable and the mode pins. A 10 uA reference into iref, copied by a PMOS mirror into wide-swing (Sooch) cascode NMOS diodes, one for each line. Each line diode is sized for 20 uA/um at L=0.25, the density of the tails, at its nominal current (the PMOS copies give 35 of the 40 uA at tt, operating point), and sits at Vds about 0.25 V, as the tails do. nb1 stage-1 tail 40 uA diode (20 uA with lp) nb2 stage-2 tail 40 uA diode (20 uA with lp), its own line nl both neg-gm cells' limiters 40 uA diode, the same in every mode nbuf buffer sinks 20 uA diode (10 uA with lp) vg pair gate bias: Vgs of a pair replica plus 0.3 V (the tail's Vds) ncas cascode gates: vg plus 0.25 V (the pair's Vds less the cascode's body effect) eng the neg-gm cells' enable: en, held low while hl is high Low power (lp high): half of each of the nb1, nb2 and nbuf copies sits on vddl, behind the switch XLP, which lp opens: the tails and the buffer's sinks run at about half. nl has its own copy, not on vddl, so the neg-gm limit, which its limiters take from nl, does not move with lp (the trim still reaches the designed Q). vg and ncas do not scale: at half the current each pair's Vgs falls, its source rises, and the tail gains that much Vds. en low pulls every line to vss, the PMOS mirror gate to vdd, opens the footers under the reference diode and its copy (iref floats), and opens the PMOS mirror's supply switch (L=0.35, 40 um: about 60 mV drop at 0.3 mA). Supply current: 10 + 10 + 40 + 40 + 40 + 20 + 160 = 320 uA nominal (plus iref).

Ports: vdd vss en iref nb1 nb2 nl ncas vg nbuf lp hl eng

### cells/kt_buffer.spice

kt_buffer: differential NMOS source followers, DC-coupled to tank 2 (gates at vdd through the coils), driving the detector load (150 fF || 20 kohm a side, outside). A PMOS enable switch in series with the follower drains breaks the only vdd-to-load path when disabled (design review DR2).

Ports: vdd vss en inp inn outp outn nbuf

### cells/kt_atten.spice

kt_atten: input attenuator for high-linearity mode. An NMOS shunt across the input pins, on while hl is high: about 12 ohm against the 100 ohm differential source is a 19 dB step at the pins (architecture, "Modes"). Off, its gate at vss and its channel at the pins' DC (the source's, 0 V), it adds only its junctions and overlap to the input.

Ports: vdd vss hl inp inn

### cells/kt_neggm.spice

kt_neggm: cross-coupled NMOS negative-gm cell for one tank. Gives -gm of one device per side of the tank (about 0.7 mS needed at tt). Tail, top to bottom: series enable switch XMEN, mirror XMM, limiter XMLO over XMLOS. The iq input is the same stack, smaller: diode XMD over limiter XMLI over XMLIS.

- mirror: nm fingers of 1 um at L=1 against the 2-finger diode, a ratio of nm/2 (stage 1 nm=12: 6:1, stage 2 nm=8: 4:1; the kit's finger-count effect makes it about 6.5:1 and 4.4:1). Both limiters sit on nl and carry the same current density, so they drop the same voltage and the copy holds its ratio up to the limit (the first cut's series clamp had no input replica and took its drop off the mirror's Vgs). The limiters' line nl is a line of its own in kt_bias, the same 40 uA diode as the tails' nb lines in normal mode, which low-power mode leaves as it is: the limit does not move when lp halves the tails (architecture, "Modes");

- hard limit (design review FC1, RV3): the input limiter passes at most what its stack on nl carries; past that its drain ri rises, XEX opens and takes the rest of the pin current from the diode, so the diode, and with it the mirror, never carries more: the tail stops at about nm/2 times that, whatever iq is. The stack is L=0.25, the length of the nl line's own diode in kt_bias, so that the limit follows the line more closely over the corners (the first limiter, 2 x 1.26 um at L=1, spread 1.16-1.40 x IQ_MAX, highest at ff_cold, where the onset is lowest: with coils of Q 9.4 the tail limit sat above the onset there, design review RV3). Operating point of the chain at codes 0 (schematic), iq = 10 x IQ_MAX: the diode passes 19.6 uA at ss_hot, 20.4 ss_cold, 22.2 tt, 24.5 ff_cold, 26.8 ff_hot (was 23.3 to 28.1, highest at ff_cold), and the stage-1 tail stops at 138, 131, 148, 155 and 176 uA (was 145 to 182). At ss_hot and ss_cold the limiter starts to take over just below IQ_MAX (at iq = IQ_MAX the diode passes 19.05 and 19.9 uA), but the mirror's ratio rises there (the output stack is not an exact copy of the input one near its knee), so the stage-1 tail at IQ_MAX is 136 uA at ss_hot, above the 125 uA its tuned Q needs and the first limiter's 130;

- off (design review FC4): en low pulls nl to vss (kt_bias), so the limiters are off and the iq pin floats: an outside reference left on draws nothing. In high-linearity mode kt_bias holds this cell's en low while the chain is on: the pair's tail is open, and the iq pin current runs to vss through the diode and the input limiter (at most IQ_MAX).

Ports: vss en tp tn iq nl (nl: the limiters' bias line)

### benches/atten.sp

atten bench: kt_atten alone across the 100 ohm source, for signoff/kt_atten.toml. kt_atten (drawn, extracted) with hl high; the source as the chain's fixture has it: 1 V of differential AC open-circuit, 50 ohm a side, at 0 V DC (the shunt's channel sits at the source's DC). Nothing else loads the pins. Prints:

step_db the loss at 900 MHz from the open-circuit voltage to v(inp)-v(inn), the step the shunt's on-resistance and its wiring give (about 19 dB at tt)

ron_ohm the resistance across the pins that gives that step A failed run or measure prints no figure.

### benches/buffer.sp

buffer bench: kt_buffer alone into the detector load, for signoff/kt_buffer.toml. kt_buffer (drawn, extracted) biased by kt_bias (schematic) in normal mode, as in the chain; its inputs held at vdd, as tank 2's coils hold them, with 1 V of differential AC on them; the detector load, 150 fF || 20 kohm a side to vss. The buffer has its own

gain_db |v(outp)-v(outn)| / |v(inp)-v(inn)| at 900 MHz

idd_ma the buffer's supply current (through XSW and the dd node), operating point A failed run or measure prints no figure.

### benches/bias.sp

bias bench: kt_bias alone, for signoff/kt_bias.toml (kt_bias drawn, extracted R+C). kt_bias enabled in normal mode (lp and hl low), its 10 uA reference from an outside unloaded but nb1 and nb2, each of which drives its own replica of stage 1's tail: kt_stage1's XM5 (260 um at L = 0.25 in 26 fingers) at Vds = 0.28 V, the tail's Vds at tt (kt_stage1's cell comments, schematic operating point). The two replicas are identical and the two lines are identical in the cell, so their currents differ only by what the drawing gives one line and not the other. Prints:

itail_ma nb1's replica's drain current (mA): what the drawn mirror chain (PMOS copy, line diode, its wiring) sets in the stage-1 tail; itail2_ma nb2's replica's drain current (mA), the same for nb2; match_pct nb2's replica's current over nb1's, less one, in %;

idd_ua the block's supply current (uA), for the layout's current densities;

nb1_v the nb1 line's voltage, and vg_v, ncas_v. A failed operating point prints no figure.

### layout/antenna.tcl

kt antenna check: Magic's antennacheck on one drawn block

### layout/kt_lib.tcl

kt_lib: layout helpers for kowtune's blocks

### layout/kt_stage.tcl

kt_stage layout: stage 1 or stage 2 of kowtune (pair, cascodes, tail, coupling caps, gate and bank bias resistors, the 3-bit MIM bank with its switches and drivers, the fixed tank capacitor, the kt_neggm cell and, in stage 2, the cascode gates' RC), drawn with the kit's Magic device generators and wired by this script (boxes of metal and vias; no router). The coils stay outside. One script for both stages: the stage is its parameter and every size is read from the stage's cell.

Run from the project's root (make layout): KT_STAGE=1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kt_stage.tcl Writes build/gds/kt_stageN.gds (never committed). Writes no .mag files.

Drawn for resistance as well as capacitance (design review RV1, RV2): each path that the architecture budgets is summed here from the drawn geometry and the kit's sheet and cut resistances, and each strap and via array that carries DC current is checked against the kit's current density at ff_hot with no duty-cycle credit; a path over its budget or a strap over its density stops the script with an error. The log prints every figure (make layout: build/layout-kt_stageN.log).

Floorplan (x = 0 is the axis; everything on the tp side has its mirror image on the tn side), bottom to top: coupling caps XCCP (left) / XCCN (right), 2 x 2 MIM units each; inp / inn ports vss band: metal3 and metal4, 4 um, the full width, a vss port at each end tail XM5 on the axis, its sources straight onto the band; gate resistors beside it input pair XM1/XM2: rows of short fingers, common centroid (A B B A, the next row B A A B), gate straps on metal3 along both sides of each row cascodes XM3 (left) / XM4 (right); the pair's drains rise to them on metal4 columns, the tail's drain (cs) rises to the rows between them tank bands (metal5) from the cascode drains over the bank halves and up the outer edges bank: tp units left, tn units right (mirror images); between them row A (driver NMOS, the code inputs' antenna diodes above them, switches XS2..XS0) with the bank tracks, and row B (driver PMOS) row C (kt_neggm tail devices), the cross-coupled pair on the axis above it fixed tank capacitor XCT on the axis (stage 2: the cascode gates' capacitor beside it) Ports on metal in the top cell: vss (both edges), vdd vg nb nl ncas en iq t0 t1 t2 at the left edge, inp inn at the bottom, tp tn at the top corners (to the coils).

### signoff/crossings.toml

kowtune crossings: the corners between the locked five that the supply (1.62-1.98 V) and temperature (-40..85 C) ranges allow, and the transistor and resistor/capacitor corners crossed. Not locked and not part of CI: run by `make crossings`. It does not include the locked limits file (that file defines the five sign-off corners); [library] and [[bench]] are those of signoff/kowtune.toml, the [[spec]] rows are copied from the locked limits and judged at every crossing.

### signoff/kt_core_c.toml

kt_core extracted C only, for the chain and the isolation figures `signoff extract signoff/kt_core_c.toml` (make layout) matches the drawn core with cells/kt_core.spice and writes build/extracted/kt_core.spice; layout/isolation.py reads it, and layout/merge_fingers.py turns it into the netlist that signoff/kowtune.toml simulates. Nothing here is run by signoff run.

### signoff/kt_atten.toml

kt_atten drawn: DRC (KLayout and Magic), LVS, R+C extraction, and one row on the attenuator alone with its own short deck. No locked file names this configuration; the five corners are copied from the specification's limits (signoff/kowtune.limits.toml). The layout comes from layout/kt_atten.tcl (make layout): build it before signoff run.

### signoff/kt_bias.toml

kt_bias drawn: DRC (KLayout and Magic), LVS, R+C extraction, and one row on kt_bias alone with its own short deck. No locked file names this configuration; the five corners are copied from signoff/kt_stage1.toml. The layout comes from layout/kt_bias.tcl (make layout DRAWN=kt_bias): build it before signoff run.

### signoff/kt_buffer.toml

kt_buffer drawn: DRC (KLayout and Magic), LVS, R+C extraction, and one row on the buffer alone with its own short deck. No locked file names this configuration; the five corners are copied from the specification's limits (signoff/kowtune.limits.toml). The layout comes from layout/kt_buffer.tcl (make layout): build it before signoff run.

### signoff/kt_stage1.toml

kt_stage1 drawn: DRC (KLayout and Magic), LVS, R+C extraction, and two rows on stage 1 alone with its own short deck. No locked file names this configuration; the five corners are copied from the specification's limits (signoff/kowtune.limits.toml). The layout comes from layout/kt_stage.tcl (make layout): build it before signoff run.

### signoff/kt_stage2.toml

kt_stage2 drawn: DRC (KLayout and Magic), LVS, R+C extraction, and one row on stage 2 alone with its own short deck. No locked file names this configuration; the five corners are copied from the specification's limits (signoff/kowtune.limits.toml). The layout comes from layout/kt_stage.tcl (make layout): build it before signoff run.

### cells/kt_stage1.spice

kt_stage1: first tuned stage. Differential common-source cascode with input AC coupling and gate bias, an NMOS tail, a 3-bit binary MIM tuning bank with switch drivers and biased switch terminals, and one kt_neggm. Tank 1 (coils outside the cell): 2.34 pF a side in all, pole 850 MHz at code 3, typical corner.

Ports: vdd vss en inp inn tp tn nb nl ncas vg iq t0 t1 t2 (en drives kt_neggm alone; nl is the neg-gm limiters' line)

### cells/kt_stage2.spice

kt_stage2: second tuned stage, the same topology as kt_stage1. Differential common-source cascode with input AC coupling and gate bias, an NMOS tail, a 3-bit binary MIM tuning bank with switch drivers and biased switch terminals, and one kt_neggm. Tank 2 (coils outside the cell): 1.88 pF a side in all, pole 948 MHz at code 3, typical corner.

Ports: vdd vss en inp inn tp tn nb nl ncas vg iq t0 t1 t2 (en drives kt_neggm alone; nl is the neg-gm limiters' line)
