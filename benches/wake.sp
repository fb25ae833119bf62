* kowtune wake bench: enable edge to gain within 1 dB of its settled value,
* with a 900 MHz tone at the input. The trim search runs first (enabled, AC);
* then en steps up at 20 ns from the off state, and the run lasts 1.02 us at
* a 40 ps step. The outside references stay on throughout, as in duty-cycled
* use (with en low their pins float at the references' supply: design review
* FC4). The output's 900 MHz amplitude is taken by I/Q demodulation over a
* 10 ns window (nine cycles) that ends at each time point, so each time is
* read late by at most 10 ns. The settled value is the mean amplitude over
* 0.8 to 1.0 us. t_wake_ns is the last time, after the edge, at which the
* amplitude lies outside +-1 dB of the settled value.
* Run length and step (CI time): the bench ran 2.02 us at 25 ps with the
* settled value over 1.8-2.0 us: 66.6-75.2 CPU-s a corner (user time of the
* whole signoff sim, extraction included); now 26.7-30.0 CPU-s. Measured
* with signoff sim signoff/kowtune.toml wake --corner C, both stages
* extracted (C only), at tt / ss_hot / ss_cold / ff_cold / ff_hot:
*   2.02 us, 25 ps: settled_gain_db 41.578 / 37.824 / 40.868 / 42.328 / 40.429,
*                   t_wake_ns 201.03 / 228.22 / 238.07 / 157.43 / 156.50
*   1.02 us, 40 ps: settled_gain_db 41.538 / 37.816 / 40.858 / 42.298 / 40.463,
*                   t_wake_ns 201.00 / 228.24 / 238.12 / 157.04 / 156.36
* The amplitude is settled by 0.8 us: a 2.02 us run at 50 ps put the mean over
* 0.8-1.0 us within 0.001 dB of the one over 1.8-2.0 us and kept the amplitude
* within 0.0003 dB of it after 1.0 us, at all five corners; 1.02 us at 25 ps
* gave the 2.02 us figures to the last digit. The step moves the settled gain,
* about as the step squared (integration error): at most 0.040 dB (tt) at
* 40 ps, but 0.073 dB at tt and 0.052 dB at ff_cold at 50 ps, past the
* 0.05 dB allowed; so 40 ps, the longest step under 50 ps that divides the
* 10 ns window into whole points.
* Any failed step prints no figure and exits non-zero.
.include fixture.inc
.control
set num_threads=1
source benches/tune.ctl
* tone: 100 uV differential open-circuit, 900 MHz (output about 13 mV at 42 dB, linear)
alter @vsp[sin] = [ 0 50u 900e6 ]
alter @vsn[sin] = [ 0 -50u 900e6 ]
* enable edge at 20 ns; the references stay on at the tuned iq
alter @ven[pulse] = [ 0 $tn_vdd 20n 1n 1n 10u 20u ]
save outp outn
set tn_before = "$curplot"
* run 1.02 us at 40 ps: the edge at 20 ns, the settled window 0.8-1.0 us (see the header)
tran 40p 1.02u 0 40p
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "wake: transient failed (no fresh plot); no figures"
  quit 1
end
linearize outp outn
let vd = v(outp) - v(outn)
* set the envelope's 10 ns window (250 points of 40 ps) and the settled window, 0.8-1.0 us
set env_w = 250
set env_lo = 0.8e-6
set env_hi = 1.0e-6
source benches/envelope.ctl
if $env_ok = 0
  echo "wake: no figures"
  quit 1
end
let gset = 20*log10(aset/100e-6)
echo "settled_gain_db = $&gset"
echo "t_wake_ns = $&t_wake_ns"
.endc
.end
