* kowtune power bench: supply power enabled and tuned (no input), and supply
* current with en low and the load connected, both from one transient.
* The run starts enabled at the tuned codes and iq; at 1 us en, iref and iq
* step low together (codes stay as tuned, driven from {vdd}). p_on_mw is vdd
* times the mean supply current over 0.8-1.0 us; i_off_ua the mean over
* 2.8-3.0 us. The supply current counts the bench's reference currents,
* which come from vdd.
.include fixture.inc
.control
set num_threads=1
source benches/tune.ctl
alter @ven[pulse] = [ $tn_vdd 0 1u 1n 1n 10u 20u ]
alter @iref[pulse] = [ 10u 0 1u 1n 1n 10u 20u ]
alter @iq1[pulse] = [ $tn_i1 0 1u 1n 1n 10u 20u ]
alter @iq2[pulse] = [ $tn_i2 0 1u 1n 1n 10u 20u ]
save vdd#branch
set tn_before = "$curplot"
tran 0.5n 3u 0 0.5n
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "power: transient failed (no fresh plot); no figures"
  quit 1
end
linearize vdd#branch
let isup = -vdd#branch
let t = time
let n = length(t)
let won = (t ge 0.8e-6) & (t le 1.0e-6)
let woff = (t ge 2.8e-6) & (t le 3.0e-6)
let non = mean(won)*n
let noff = mean(woff)*n
if non < 10 | noff < 10
  echo "power: averaging window empty; no figures"
  quit 1
end
let ion = mean(isup*won)*n/non
let ioff = mean(isup*woff)*n/noff
let p_on_mw = ion*$tn_vdd*1e3
let i_on_ma = ion*1e3
let i_off_ua = ioff*1e6
echo "i_on_ma = $&i_on_ma"
echo "p_on_mw = $&p_on_mw"
echo "i_off_ua = $&i_off_ua"
.endc
.end
