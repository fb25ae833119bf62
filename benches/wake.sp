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
let t = time
let n = length(t)
let w = 400
* I/Q over a 10 ns window ending at each point
let si = integ(vd*cos(2*pi*900e6*t))
let sq = integ(vd*sin(2*pi*900e6*t))
let m = n - w
let ai = (si[w,n-1] - si[0,m-1])/10e-9
let aq = (sq[w,n-1] - sq[0,m-1])/10e-9
let amp = 2*sqrt(ai*ai + aq*aq)
let te = t[w,n-1]
let late = (te ge 1.8e-6) & (te le 2.0e-6)
let nl = mean(late)*m
if nl < 10
  echo "wake: settled window empty; no figures"
  quit 1
end
let aset = mean(amp*late)*m/nl
if aset < 1e-4
  echo "wake: no output tone (settled amplitude under 0.1 mV); no figures"
  quit 1
end
let lo = aset*10^(-1/20)
let hi = aset*10^(1/20)
let outside = ((amp lt lo) | (amp gt hi)) & (te gt 20e-9)
let k = vecmax(vector(m)*outside)
let t_wake_ns = (te[k] - 20e-9)*1e9
let gset = 20*log10(aset/100e-6)
echo "settled_gain_db = $&gset"
echo "t_wake_ns = $&t_wake_ns"
.endc
.end
