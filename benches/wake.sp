* kowtune wake bench: enable edge to gain within 1 dB of its settled value,
* with a 900 MHz tone at the input. The trim search runs first (enabled, AC);
* then en steps up at 20 ns from the off state, and the run lasts 2.02 us.
* The outside references stay on throughout, as in duty-cycled use (with en
* low their pins float at the references' supply: design review FC4). The
* output's 900 MHz amplitude is taken by I/Q demodulation over a 10 ns
* window (nine cycles) that ends at each time point, so each time is read late by at most 10 ns. The settled value is the mean
* amplitude over 1.8 to 2.0 us. t_wake_ns is the last time, after the edge,
* at which the amplitude lies outside +-1 dB of the settled value.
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
tran 25p 2.02u 0 25p
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "wake: transient failed (no fresh plot); no figures"
  quit 1
end
linearize outp outn
let vd = v(outp) - v(outn)
* 400 points of 25 ps: the 10 ns window
set env_w = 400
set env_lo = 1.8e-6
set env_hi = 2.0e-6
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
