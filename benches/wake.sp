* kowtune wake bench
* include the chain in its fixture
.include fixture.inc
* start the control script on one thread
.control
set num_threads=1
* run the trim search (benches/tune.ctl)
source benches/tune.ctl
* set the tone: 100 uV differential open-circuit, 900 MHz (output about 11 mV at the chain's
* 40.8 dB: signoff sim ac, tt, kt_core extracted C only; linear)
alter @vsp[sin] = [ 0 50u 900e6 ]
alter @vsn[sin] = [ 0 -50u 900e6 ]
* raise en at 20 ns; the references stay on at the tuned iq
alter @ven[pulse] = [ 0 $tn_vdd 20n 1n 1n 10u 20u ]
* keep the outputs
save outp outn
* run 1.02 us at 40 ps: the edge at 20 ns, the settled window 0.8-1.0 us; stop if it failed
set tn_before = "$curplot"
tran 40p 1.02u 0 40p
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "wake: transient failed (no fresh plot); no figures"
  quit 1
end
* take the differential output on the 40 ps grid
linearize outp outn
let vd = v(outp) - v(outn)
* set the envelope's 10 ns window (250 points of 40 ps) and the settled window, 0.8-1.0 us
set env_w = 250
set env_lo = 0.8e-6
set env_hi = 1.0e-6
* find the envelope and the wake-up time (benches/envelope.ctl)
source benches/envelope.ctl
if $env_ok = 0
  echo "wake: no figures"
  quit 1
end
* print the settled gain and the wake-up time
let gset = 20*log10(aset/100e-6)
echo "settled_gain_db = $&gset"
echo "t_wake_ns = $&t_wake_ns"
.endc
.end
