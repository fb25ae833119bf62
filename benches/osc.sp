* kowtune osc bench: no self-oscillation at full-scale negative gm
* (design review DR5, DR6). The trim search picks the codes; then iq1 and iq2
* go to full scale (IQ_MAX) and the input stays terminated in its 100 ohm.
* Each transient starts from the off state; en, iref and iq step up at 20 ns;
* 100 uA for 1 ns is kicked differentially into tank 1 at 300 ns and into
* tank 2 at 320 ns. The oscillation figure is the peak of the differential
* output less its mean over 1.02-1.52 us (from 1 us after enable); the mean
* is printed apart as the offset.
*   run A: the tuned codes          run B: codes 0 (highest-frequency state)
*   run C: codes 0 with iq at 1.5 x IQ_MAX: the clamp (printed apart, with the
*          extra tail current that iq above IQ_MAX still buys)
* vout_peak_mv is the larger of runs A and B.
.include fixture.inc
IK1 x1.tp1 x1.tn1 dc 0 pulse(0 100u 300n 0.1n 0.1n 1n 10u)
IK2 x1.tp2 x1.tn2 dc 0 pulse(0 100u 320n 0.1n 0.1n 1n 10u)
.control
set num_threads=1
source benches/tune.ctl
alter @ven[pulse] = [ 0 $tn_vdd 20n 1n 1n 10u 20u ]
alter @iref[pulse] = [ 0 10u 20n 1n 1n 10u 20u ]
save outp outn vdd#branch
foreach run a b c
  let iqr = $tn_iqmax
  strcmp osc_isb "$run" "b"
  strcmp osc_isc "$run" "c"
  if $osc_isc = 0
    let iqr = 1.5*$tn_iqmax
  end
  alter @iq1[pulse] = [ 0 $&iqr 20n 1n 1n 10u 20u ]
  alter @iq2[pulse] = [ 0 $&iqr 20n 1n 1n 10u 20u ]
  if $osc_isb = 0
    alter @vt10[dc] = 0
    alter @vt11[dc] = 0
    alter @vt12[dc] = 0
    alter @vt20[dc] = 0
    alter @vt21[dc] = 0
    alter @vt22[dc] = 0
  end
  set tn_before = "$curplot"
  tran 50p 1.52u 0 50p
  strcmp tn_same "$curplot" "$tn_before"
  if $tn_same = 0
    echo "osc: transient $run failed (no fresh plot); no figures"
    quit 1
  end
  linearize outp outn vdd#branch
  let vd = v(outp) - v(outn)
  let t = time
  let n = length(t)
  let win = (t ge 1.02e-6) & (t le 1.52e-6)
  let nw = mean(win)*n
  if nw < 100
    echo "osc: measuring window empty; no figures"
    quit 1
  end
  let vm = mean(vd*win)*n/nw
  let pk = vecmax(abs(vd - vm)*win)*1e3
  let isup = mean(-vdd#branch*win)*n/nw
  let vmm = vm*1e3
  let kwin = (t ge 300e-9) & (t le 340e-9)
  let kick = vecmax(abs(vd - vm)*kwin)*1e3
  echo "osc: run $run peak $&pk mV offset $&vmm mV supply $&isup A kick response $&kick mV"
  set osc_pk_$run = "$&pk"
  set osc_off_$run = "$&vmm"
  set osc_i_$run = "$&isup"
  set osc_kick_$run = "$&kick"
end
let pka = $osc_pk_a
let pkb = $osc_pk_b
let pkc = $osc_pk_c
let offa = $osc_off_a
let ib = $osc_i_b
let ic = $osc_i_c
let iqfs = $tn_iqmax
let kick = $osc_kick_a
let peak = pka
if pkb > pka
  let peak = pkb
end
* the extra tail current of the two cells for iq 1.0 -> 1.5 x IQ_MAX, less the
* bench's own extra iq current, against the (12 + 9) x 0.5 x IQ_MAX that the 12:1 and 9:1
* mirrors would add with no clamp
let extra = (ic - ib - 2*0.5*iqfs)*1e6
let unclamped = (12+9)*0.5*iqfs*1e6
let frac = extra/unclamped
* the kick must be seen at the output (tens of mV), or the bench proves nothing
if kick < 1
  echo "osc: the kick did not reach the output (under 1 mV); no figures"
  quit 1
end
echo "kick_response_mv = $&kick"
echo "peak_tuned_mv = $&pka"
echo "peak_code0_mv = $&pkb"
echo "offset_mv = $&offa"
echo "clamp_peak_mv = $&pkc"
echo "clamp_extra_ua = $&extra"
echo "clamp_pass_fraction = $&frac"
echo "vout_peak_mv = $&peak"
.endc
.end
