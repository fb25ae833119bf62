kowtune: the project's review table
===================================

One table for every serious finding of the reviews: the design review of the
architecture (DR1 to DR6, "Serious"), the second review of the plan (case 1),
the review of the first cut (FC1 to FC4), the review of the built
specification (RV1 to RV5), the check of low-power mode before it was built
(LP1), the findings met while the modes were built (MD1 to MD5), the review of
the drawn stages (DS1 to DS4, with its two minor findings DSm1 and DSm2), the
references' supply with en low (PN1) and kt_core's own configuration extracting C only
(CR1). Each line
gives the failing case, its severity, the fix (or the reason for none), the
test or run that covers it and its status. Figures of DR1 to FC4: `signoff run
signoff/kowtune.toml` (make test) inside `bash .ci/run` on a clean clone of
05d0e1a (2026-12-25), unless a line names another run, with stage 1 extracted
from its first drawing (C only) and the other blocks from their schematics;
the tests they name ran again, and passed, in every later CI run. Figures of
RV1 to RV5: `make test` (the three configurations) inside `bash .ci/run` on a
clean clone of f4d00d5, with both stages drawn by layout/kt_stage.tcl;
"extracted" there means C only in the chain (each transistor's fingers merged)
and R+C in each stage's own run. Figures of LP1 and MD1 to MD5: `make test`
inside `bash .ci/run` on a clean clone of the commit that the README's CI line
names, with the modes built (kt_bias, kt_atten and kowtune from their
schematics, both stages extracted C only). Figures of DS1 to DSm2: `make test`
(seven configurations side by side) inside `bash .ci/run` on a clean clone of the
commit that the README's CI line names, with every block drawn and the chain
simulating kt_core extracted C only; the symmetry figures are make layout's in that
run (layout/isolation.py on the core's C-only extraction).

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 25 22 16

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - trim tuned each stage without its real load: stage-1 pole two codes
       low in the chain, about 30 dB at ss_hot
     - serious
     - benches/tune.ctl tunes on the whole chain, reading each stage's pole
       and Q from its tank's ratio to its drive (stage 1 against the input
       pins, stage 2 against tank 1, since the core is drawn: each gate takes
       a constant capacitive share of that drive)
     - ac bench prints tune1, tune2, pole1_mhz, q1, pole2_mhz, q2 at every
       corner
     - met, extracted: poles 833-842 / 943-952 MHz, Q1 10.49-10.56 (9.24 at ff_hot, iq1 at IQ_MAX), Q2 10.98-11.03
   * - DR2
     - buffer and neg-gm cell on when disabled: about 130 uA off at ff_hot
     - serious
     - PMOS drain switch in kt_buffer, series enable switch in kt_neggm
     - power bench at ff_hot, load connected; fault buffer_no_enable_switch
       must fail spec:current_off
     - met, extracted: 0.33 uA at ff_hot with the references left on (limit 2); fault caught (125.0 uA)
   * - DR3
     - trim search with alterparam and reset: minutes a deck, stale vectors
       after a failed operating point
     - serious
     - codes and iq by `alter` on sources, no reset; fresh-plot check on
       every AC run; a failed operating point fails the deck
     - the search prints tune_ac_runs; CI wall time in the README
     - covered: 21-24 AC runs a search; CI time in the README
   * - DR4
     - Butterworth placement for parallel tanks with nearest-code trim: drop
       up to 3.1 dB
     - serious
     - poles 850 / 948 MHz, Q 10.5 / 11.0; codes and iq chosen jointly on the
       chain's worst margin
     - ac bench at every corner (gain_900, passband)
     - met, extracted: worst gain 38.6 dB (ss_hot), worst drop 0.87 dB (ff_hot)
   * - DR5
     - oscillation bench could neither start nor read an oscillation
     - serious
     - kicks into each tank after enable; peak less mean from 1 us; offset
       apart; the kick must reach the output
     - osc bench; fault neggm_past_loss must fail spec:no_oscillation
     - met, extracted: worst 1.9e-4 mV at the five corners; kicks reach the output (tens of mV); fault caught (97.5 mV at ff_cold)
   * - DR6
     - stability bound only at the tuned code; no bound above IQ_MAX
     - serious
     - bound at the highest-frequency state (codes 0); neg-gm tail limited
       (see FC1)
     - osc bench runs A (tuned codes) and B (codes 0) at IQ_MAX at every
       corner and over 10 mismatch samples a corner
     - met, extracted: runs A and B at every corner, worst of 50 mismatch samples 2.7e-4 mV; the tail limit is FC1
   * - case 1
     - gain, passband and noise figure signed off on the schematic, while the
       specification binds them extracted
     - serious
     - stage 1 drawn (layout/kt_stage1.tcl); signoff/kowtune.toml gives
       kt_stage1 its layout key (C-only extraction), so every bench runs with
       the extracted stage 1 and signoff extracts it afresh each run
     - signoff/kt_stage1.toml (DRC, LVS, the stage-1 row); ac and noise in
       signoff/kowtune.toml, labelled extracted
     - closed: signoff/kt_stage1.toml SIGNOFF PASS (DRC zero, LVS match, stage-1 row met at every corner, layout fault caught); gain_900, passband and noise_figure met with the extracted stage 1 at every corner (worst 38.6 dB, 0.87 dB, 4.67 dB). Since RV1 both stages are drawn by layout/kt_stage.tcl and both extracted in the chain: worst 37.8 dB, 0.67 dB, 4.94 dB (f4d00d5)
   * - FC1
     - neg-gm tail not bounded: ff_cold, codes 0, iq1 = iq2 = 10 x IQ_MAX
       gave 17.2 mV at the output
     - serious
     - input replica of the tail stack: the iq diode on its own limiter (on
       nb), the mirror on an identical limiter nm/2 times wider, a shunt that
       takes the excess pin current once the input limiter saturates (design
       notes, failure 11)
     - row neggm_limit (osc bench run C: codes 0, 10 x IQ_MAX pushed from a
       3.3 V reference supply, at most 1 mV, every corner); fault
       neggm_limiter_on_en must fail it
     - met, extracted: run C at most 1.9e-4 mV at the five corners (tail at 10 x IQ_MAX, stage 1 / 2: 145-182 / 97-122 uA, operating point; design notes failure 11); fault caught (260-695 mV at every corner)
   * - FC2
     - a common-mode oscillation hides from the differential figure
     - serious
     - the osc bench takes the larger of the differential output's and each
       output's own peak less its mean, and kicks each tank in common mode
       too
     - osc bench (no_oscillation, no_oscillation_mismatch); fault
       neggm_past_loss still caught
     - met, extracted; the per-output figure caught a 2.5 GHz common-mode loop at codes 0 on the schematic at ff_cold and at three crossings, mended in stage 2 (design notes failure 14)
   * - FC3
     - IIP3 figure not third-order: IM3 fell 3 dB for 10 dB less input
     - serious (bench)
     - cause: the stage-2 neg-gm pair limits from about -70 dBm a tone; the
       bench takes two levels 10 dB apart from -85 dBm up, checks settling
       and the floor, prints iip3_dbm only at slope 3 +- 0.3 dB/dB
     - iip3 bench at tt (stretch row iip3_stretch); design notes, failure 10
     - bench fixed: slope 2.96, IIP3 -47.6 dBm at tt, extracted; stretch row missed (limit -25 dBm), on signoff/pending with three attempts (best -32.4 dBm)
   * - FC4
     - off current with the references left on: the off pull-downs sank
       them, 10 to 50 uA at ff_hot
     - serious
     - iref: footers under the reference diode and its copy, pull-down
       removed; iq: the limiters on nb (pulled to vss with en low) and an
       enable switch on the shunt; the fixture's references have a
       compliance knee at their own supply
     - power bench at ff_hot keeps iref, iq1, iq2 applied through the off
       window and counts their supply; fault iref_footer_bypassed must fail
       spec:current_off
     - met, extracted: 0.33 uA at ff_hot with iref, iq1, iq2 applied; fault caught (10.3 uA)
   * - RV1
     - wiring resistance: the chain's signed-off figures were C only; stage 1
       as drawn at b6d3961, extracted R+C, gave NF 5.55 / 6.36 / 6.56 dB (tt,
       ss_hot, ff_hot; limit 6) and lost 2.6 dB of gain: an 11 ohm tail
       return on one 0.5 um rail, 25-30 ohm gate feeds, 30 ohm a bank bit
     - serious
     - both stages redrawn by one script (layout/kt_stage.tcl) to resistance
       budgets it computes and asserts: tail return to a vss port (band with
       a port at each end) <= 1 ohm, coupling caps to gates <= 5 ohm a side
       (pair in rows of 2 um fingers, metal3 gate straps on both sides of each
       row), each bank bit <= 5 ohm besides its switch, tank band <= 2 ohm;
       each stage signed off R+C in its own configuration
     - kt_stage1.toml: stage1_gain_pole (>= 22 dB) and stage1_noise_figure
       (<= 5.5 dB), R+C, which b6d3961's stage fails (21.5 dB, 6.45 dB);
       kt_stage2.toml: stage2_gain_pole (>= 19 dB), R+C; make rc (outside
       CI): the chain R+C beside C only; the budget lines of make layout
     - met: stage 1 R+C 22.43-27.87 dB and NF 3.36-5.26 dB, stage 2 R+C 19.51-23.84 dB at the five corners (signoff run of each stage, SIGNOFF PASS); the chain C only 37.8-42.4 dB, NF 3.04-4.94 dB. The architecture's R+C goal (0.5 dB / 0.3 dB of C only) is not met: stage 1 loses 1.1-1.3 dB and 0.35-0.42 dB, stage 2 1.2-1.4 dB; on signoff/pending with its causes and three attempts
   * - RV2
     - current density: 11 mA/um in the tail's 0.5 um metal2 rail (limit 2.8),
       1.1 mA a via2 cut (limit 0.48)
     - serious
     - every DC strap and via array sized from its current at ff_hot with no
       duty-cycle credit (tails 7.0 / 3.8 mA, neg-gm 0.2 mA), the script
       stopping on any over the kit's limits
     - make layout (every run of the script, inside make test): the density
       lines of build/layout-kt_stageN.log
     - met: every strap and array within the kit's limits, the tightest a row's cs strap at 3.27 mA/um of metal3 (6.8) and a cs column's via3 onto a row at 0.27 mA a cut (0.48); the script stops on any over
   * - RV3
     - the neg-gm limit held only for a coil of exactly Q 8: ff_cold, codes
       0, 10 x IQ_MAX, coils at 9.0 ohm (Q 9.4): 45.9 mV
     - serious
     - the coil's series loss a parameter of kt_coil; the window stated
       (Q 6.8 to 9.4, 12.5 to 9.0 ohm); the limiters an L = 0.25 stack (knee
       19.6-26.8 uA over the corners, was 23.3-28.1)
     - kowtune.toml row coil_window (osc bench runs B and C, ff_cold, coils
       at 9.0 ohm)
     - met, extracted: coil_window 6.0e-7 mV at ff_cold; neggm_limit at most 2.7e-4 mV over the five corners; fault neggm_limiter_on_en caught
   * - RV4
     - the on-off keyed record could not fail on gain: its slicer followed
       the model's own noise, so 20 dB less gain still read every bit
     - serious
     - a detector with a stated input noise (20 nV/rtHz) and offset (5 mV),
       bench parts; a fixed 10 mV threshold; the transmitter's bit grid at a
       seeded phase within +-250 ns
     - ook bench (row ook_record); faults stage2_tail_mirror_slip (12 dB
       less gain) and vg_line_slow (slow wake-up) must fail it; make ook's
       lowest level names the detector
     - met, model: 0 bit errors at -70 dBm at tt; faults stage2_tail_mirror_slip and vg_line_slow caught
   * - RV5
     - kt_ctrl woke on a silent channel (PATTERN reset to 0) and kept stale
       bits across run off and on; no bit-error tolerance
     - serious
     - a written flag a PATTERN byte (no wake until all eight), run's rise
       clears the record and its count, register ERRORS (0x5): bit errors
       allowed in the 64 (0 = exact, the reset value)
     - ctrl bench (493 checks, the new cases for each), fault
       ctrl_stale_record; flow bench (timing of the error sum)
     - met, RTL: 0 failed checks, 0 unknown outputs; fault ctrl_stale_record and ctrl_compare_63bit caught; flow setup 32.30 ns, hold 0.136 ns, 0 violations
   * - LP1
     - the low-power rows as first planned could not all be met: with every
       bias line halved (iref 5 uA, the neg-gm limit moving with it) 8.97 mW,
       30.5 dB and 6.60 dB of noise figure at ss_hot, iq1 at IQ_MAX and tank
       1 short of its Q; 6 dB and 10 mW exclude each other
     - serious
     - kt_bias halves the tails and the buffer's sinks alone (half of each
       copy on vddl, opened by lp), the neg-gm limiters on their own line nl;
       the low-power noise-figure row at 7 dB, the sensitivity given up stated
       in the datasheet
     - rows gain_900_lp, passband_lp, noise_figure_lp, wakeup_lp,
       no_oscillation_lp (and over 10 samples at ff_cold), neggm_limit_lp,
       power_on_lp, model_gain_lp, ook_record_lp
     - met, extracted: gain 33.38-34.61 dB, drop at most 0.63 dB, noise
       figure 4.06-6.14 dB, wake-up 136.6-221.6 ns, 9.63 mW at tt; model:
       gain error at most 0.07 dB, record 0 bits at -64 dBm
   * - MD1
     - the neg-gm limit moving with low power passed every row of the
       specification's kinds: with the limiters on the halved tail lines the
       search stopped at Q1 9.12 (tt) and 9.45 (ss_hot), yet gain 32.1 and
       32.7 dB and noise figure 5.13 and 6.11 dB met the low-power rows
     - serious
     - the limiters' line nl of its own in kt_bias (a port of each stage,
       drawn to the left edge); a row on the Q that the search reaches
     - row tank1_q_lp (Q1 >= 10.3 at every corner); fault
       lp_limiters_on_tail_line
     - met, extracted: Q1 10.48-11.21; the fault caught (Q1 8.76-10.00)
   * - MD2
     - the high-linearity IIP3 read the transient's floor from the iip3
       bench's levels: IM3 slope 2.18 from -55 dBm and 3.52 from -45 dBm,
       products at -100 and -87 dBc of a 20 mV tone
     - serious
     - the bench's lowest level a parameter, -35 dBm in high linearity; the
       slope check (3 +- 0.3 dB/dB) kept
     - row iip3_hl (at tt)
     - met, extracted: -4.05 dBm, IM3 slope 3.16
   * - MD3
     - kt_atten's shunt left off in high linearity gave no IIP3 figure at all
       (compressed: IM3 slope 0.95 from -35 dBm, -18 dBc), so the IIP3 row
       could not catch the attenuator's loss; nothing else bound the step
     - serious
     - the ac bench prints the loss from the source's open-circuit voltage to
       the input pins, with a row on it in high linearity
     - row input_step_hl (>= 15 dB at every corner); fault
       hl_atten_driver_inverted
     - met, extracted: 16.86-22.77 dB; the fault caught (0.23-0.26 dB)
   * - MD4
     - the modes' logic raised the off current to 0.58 uA at ff_hot, over the
       architecture's 0.5 uA budget (limit 2 uA): kt_atten's driver and the
       eng NOR at L=0.15 leaking with the chip off
     - moderate
     - the driver at L=0.5, the NOR's PMOS at L=0.35
     - row current_off (ff_hot)
     - met, extracted: 0.34 uA
   * - MD5
     - the model and record benches gave no figure in a clone whose path had
       capitals (a clean-clone CI under /tmp/tmp.Gze1HclE02): ngspice
       lowercased the run folder named through `set` and the d_cosim path of
       a `.model` line, so five rows were not measured and the record's two
       faults could catch nothing; earlier clean clones passed by the luck of
       their mktemp names
     - serious
     - `setcs` for the run folder; the record names kt_ctrl's compiled bench
       without a path and runs in its own folder
     - the model and ook benches under a path with capitals (signoff sim
       under build/W_CaseTest, the lp sweep included); the clean-clone CI
       under /tmp/ciRun.W55ylnEF
     - met: every model and record row measured and met in that CI run
   * - DS1
     - nine antenna violations a stage on the bank drivers (tb0-tb2 at
       metal3, t0-t2 at metal3 and metal4, ratios 595 to 914 against 400),
       which nothing checked
     - serious
     - each driver's output joined to the next gate on metal2 in its row; the
       kit's antenna diode (1 um2) on each of t0 to t2, in the cells too;
       Magic's antennacheck on every drawn block and on kt_core in make layout
       (layout/antenna.tcl), stopping on any violation; signoff runs no
       antenna rules, so signoff/pending carries project:antenna_rules ('tool:')
       naming this check
     - make layout (inside make test): layout: antenna ... lines for kt_stage1,
       kt_stage2, kt_buffer, kt_atten, kt_bias and kt_core
     - met: 0 violations on each
   * - DS2
     - stage 2's tank 17 % heavier on tp than on tn (XCNCL's plate and the
       ncas/ncl line under tp), stage 1's tp alone coupled to en, t0-t2 and nb
     - serious
     - XCNCL as two mirrored halves; row C's tracks, the t lines, vdd and the
       ncas/ncl line edge to edge; point-symmetric pair rows; each bank bit's
       a and b tracks between vss shields; in the core, a balance plate on the
       shorter tank line of each pair; layout/isolation.py on the core's C-only
       extraction in make layout, stopping on a pair over 3 % or a coupling from
       tank 2 or the outputs back to tank 1 or the inputs over 0.5 fF
     - make layout's symmetry and isolation lines (eleven pairs, sixteen
       couplings); kt_core.toml's core_loop row; tests/isolation (make
       test-isolation: known answer, unequal sides in both orders, missing and
       garbled files)
     - met: tp1/tn1 0.19 %, tp2/tn2 0.51 %, every pair within 2.2 %; stage 2
       alone tp/tn 1.6 % (was 17.2 %); the couplings below the extraction's
       reach (no capacitor between those nets); loop -94 to -107 dB
   * - DS3
     - the input pairs' guard rings contacted to metal1 at their left end only
       (the far end about 2.5 kohm from vss)
     - serious
     - mcon runs along both long sides of each pair row's ring, joined by a
       metal1 strap and tied to the vss spine at both ends
     - signoff run signoff/kt_stage1.toml and kt_stage2.toml (DRC, LVS, the
       rows R+C)
     - met: DRC zero, LVS match, rows met
   * - DS4
     - the wiring costs 1.6 to 1.8 dB of the chain's gain R+C (goal 0.5 dB), put
       by the review in the bank's a/b tracks
     - serious
     - measured first: the a/b wiring's resistors at a thousandth buy 0.02 dB,
       the switch fingers' terminal resistances (Magic reaches a finger through
       about two contacts: 91 ohm for XS0) 0.51 dB, so the switches were not
       moved beside their plates; more fingers at the same width do not fit
       row A (0.08 um to spare, 7.2 um asked) and would break bank bit 0's 5
       ohm budget; the fourth attempt is recorded on signoff/pending
     - make rc (the chain with the whole core R+C, outside CI; README); the
       stages' own rows R+C
     - open: project:rc_vs_c_only on signoff/pending with its four attempts
   * - DSm1
     - minor: stage 1's gp against gn 3.6 % in wiring capacitance
     - minor
     - point-symmetric pair rows, 1 um more clearance to the tail's and
       cascodes' gate bars
     - make layout's symmetry line xs1_gp/xs1_gn
     - met: 0.08 %
   * - DSm2
     - minor: make test ran the configurations one after another, an R+C
       operating point at ff_cold holding the machine
     - minor
     - make test runs all seven configurations side by side, each with its
       share of the cores (SIGNOFF_JOBS)
     - bash .ci/run (the README's CI line)
     - met
   * - PN1
     - a reference supply above vdd with en low overstresses the 1.8 V devices
       behind iref, iq1 and iq2; the datasheet set no bound
     - serious
     - the datasheet's Pins section bounds it at vdd
     - none: documents only
     - met
   * - CR1
     - kt_core's own configuration extracted capacitance only, though each
       drawn block is signed off R+C in its own
     - serious
     - parasitics "rc"; the loop bench on the core R+C at the chain's trim
       codes and iq, nodesets from the C-only operating point, KLU (design
       notes, failure 58)
     - core_loop in signoff/kt_core.toml, inside bash .ci/run (the README's
       CI line)
     - met: core_loop -97.4 to -108.6 dB R+C (limit -20 dB)
