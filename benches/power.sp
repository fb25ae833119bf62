* kowtune power bench
* include the chain in its fixture
.include fixture.inc
* start the control script on one thread
.control
set num_threads=1
* run the trim search (benches/tune.ctl)
source benches/tune.ctl
* drop en at 1 us, keep the supply currents and run 3 us; stop if the run failed
alter @ven[pulse] = [ $tn_vdd 0 1u 1n 1n 10u 20u ]
save vdd#branch vrs#branch
set tn_before = "$curplot"
tran 0.5n 3u 0 0.5n
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "power: transient failed (no fresh plot); no figures"
  quit 1
end
* add the chain's and the reference supply's currents
linearize vdd#branch vrs#branch
let isup = -vdd#branch - vrs#branch
let iref_sup = -vrs#branch
* average them over 0.8-1.0 us (enabled) and 2.8-3.0 us (disabled); stop on an empty window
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
let irefoff = mean(iref_sup*woff)*n/noff
* scale to mW, mA and uA
let p_on_mw = ion*$tn_vdd*1e3
let i_on_ma = ion*1e3
let i_off_ua = ioff*1e6
let iref_off_ua = irefoff*1e6
* print the figures
echo "i_on_ma = $&i_on_ma"
echo "p_on_mw = $&p_on_mw"
echo "iref_off_ua = $&iref_off_ua"
echo "i_off_ua = $&i_off_ua"
.endc
.end
