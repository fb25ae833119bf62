# kowtune: the project's review table

One line for each serious finding of the design review (design review of the
architecture, section "Serious"), with what covers it in this project and its
status. Run: `signoff run signoff/kowtune.toml` (make test) in `bash .ci/run`
on a clean clone of commit eee6c33, schematic.

| finding | covered by | status today |
|---|---|---|
| DR1 trim without the real load | benches/tune.ctl tunes on the whole chain, reading each stage's pole and Q from its tank-to-gate ratio; the ac bench prints tune1, tune2, pole1_mhz, q1, pole2_mhz, q2 at every corner | covered on the schematic: poles 840-852 MHz and 943-955 MHz, Q1 9.4-10.5 (9.4 at ff_hot, where iq1 reaches IQ_MAX; design notes) and Q2 10.97-11.04 over the five corners |
| DR2 buffer and neg-gm on when disabled | PMOS drain switch in kt_buffer, series enable switch in kt_neggm; power bench at ff_hot with the load connected, en and codes from {vdd}; fault buffer_no_enable_switch must fail spec:current_off | met: 0.36 uA at ff_hot (limit 2); the fault is caught (faults check passed) |
| DR3 alterparam and reset in the search | tune.ctl changes codes and iq by `alter` on the bench's sources, no reset, checks each AC run for a fresh plot and ends the deck on a failed operating point; prints tune_ac_runs | covered: 21 to 24 AC runs a search; `make test` took 390 s in CI on 8 cores |
| DR4 stagger placement and nearest-code trim | poles placed at 850/948 MHz, Q 10.5/11.0; codes and iq chosen on the chain's worst margin on gain and passband; ac bench at every corner | met on the schematic: worst drop 0.74 dB (ff_hot), worst gain 39.3 dB (ff_hot) |
| DR5 oscillation bench could not start or read | osc bench kicks each tank (100 uA, 1 ns) after enable, prints the peak less the mean from 1 us after enable and the offset apart, checks that the kick reaches the output; fault neggm_past_loss must fail spec:no_oscillation | met on the schematic at every corner and in all 50 mismatch samples (worst 1.8e-5 mV); the kick reaches the output with 37-38 mV; the fault is caught |
| DR6 stability bound only at the tuned code | osc bench runs at the tuned codes and at codes 0 at IQ_MAX, and a run at 1.5 x IQ_MAX prints clamp_peak_mv and clamp_pass_fraction | met at IQ_MAX at both code sets; at 1.5 x IQ_MAX the chain stays stable, but the series clamp is soft: it passes 15-16 % of the extra current (tt, ff_cold; design notes, failure 6) |
