* kowtune osc bench
* include the chain in its fixture
.include fixture.inc
* run the tuned run A and the limit run C unless a deck says otherwise
.param osc_tuned=1
.param osc_limit=1
* hand the mismatch switch and the choice of runs to the control script
.csparam osc_mm={MC_MM_SWITCH}
.csparam osc_tun={osc_tuned}
.csparam osc_lim={osc_limit}
* kick each tank differentially (300, 320 ns) and in common mode (340, 360 ns), 100 uA for 1 ns
IK1 x1.tp1 x1.tn1 dc 0 pulse(0 100u 300n 0.1n 0.1n 1n 10u)
IK2 x1.tp2 x1.tn2 dc 0 pulse(0 100u 320n 0.1n 0.1n 1n 10u)
IKC1P x1.tp1 0 dc 0 pulse(0 100u 340n 0.1n 0.1n 1n 10u)
IKC1N x1.tn1 0 dc 0 pulse(0 100u 340n 0.1n 0.1n 1n 10u)
IKC2P x1.tp2 0 dc 0 pulse(0 100u 360n 0.1n 0.1n 1n 10u)
IKC2N x1.tn2 0 dc 0 pulse(0 100u 360n 0.1n 0.1n 1n 10u)
* start the control script on one thread
.control
set num_threads=1
* run the trim search for run A, or with codes 0 alone take the supply and IQ_MAX
if osc_tun > 0
  source benches/tune.ctl
  set osc_runs = ( a b c )
  set osc_first = a
else
  set tn_vdd = "$&vddv"
  set tn_iqmax = "$&iqmaxv"
  set osc_runs = ( b c )
  set osc_first = b
  echo "osc: runs B and C only (codes 0): no trim search"
end
* raise en at 20 ns; keep the outputs and the supply current
alter @ven[pulse] = [ 0 $tn_vdd 20n 1n 1n 10u 20u ]
save outp outn vdd#branch
* leave out run C in a mismatch sample
if osc_mm > 0
  set osc_runs = ( $osc_first b )
  if osc_tun = 0
    set osc_runs = ( b )
  end
  echo "osc: mismatch sample: run C (the neg-gm limit row has no mismatch samples) not run"
end
* leave out run C where the deck says so (high linearity: the neg-gm cells are off, so
* run C has no tail to limit); it needs the tuned runs
if osc_lim = 0
  if osc_tun = 0
    echo "osc: osc_limit = 0 needs osc_tuned = 1 (runs A and B); no figures"
    quit 1
  end
  set osc_runs = ( a b )
  echo "osc: osc_limit = 0: run C not run"
end
* run A (tuned codes, iq at IQ_MAX), B (codes 0, IQ_MAX) and C (codes 0, 10 x IQ_MAX from 3.3 V)
foreach run $osc_runs
  * set the run's iq (C: 10 x IQ_MAX from 3.3 V) and, but for run A, codes 0
  let iqr = $tn_iqmax
  strcmp osc_isa "$run" "a"
  strcmp osc_isc "$run" "c"
  if $osc_isc = 0
    let iqr = 10*$tn_iqmax
    alter @vrs[dc] = 3.3
  end
  alter @viq1[dc] = $&iqr
  alter @viq2[dc] = $&iqr
  if $osc_isa <> 0
    alter @vt10[dc] = 0
    alter @vt11[dc] = 0
    alter @vt12[dc] = 0
    alter @vt20[dc] = 0
    alter @vt21[dc] = 0
    alter @vt22[dc] = 0
  end
  * run to 1.22 us: enable at 20 ns, the measuring window 1.02-1.22 us; stop if it failed
  set tn_before = "$curplot"
  tran 50p 1.22u 0 50p
  strcmp tn_same "$curplot" "$tn_before"
  if $tn_same = 0
    echo "osc: transient $run failed (no fresh plot); no figures"
    quit 1
  end
  * take the differential output and the time on the 50 ps grid
  linearize outp outn vdd#branch
  let vd = v(outp) - v(outn)
  let t = time
  let n = length(t)
  * take the measuring window from 1 us after enable to the run's end
  let win = (t ge 1.02e-6) & (t le 1.22e-6)
  let nw = mean(win)*n
  if nw < 100
    echo "osc: measuring window empty; no figures"
    quit 1
  end
  * find the largest excursion from the window's mean, differential and on each output
  let vm = mean(vd*win)*n/nw
  let vpm = mean(v(outp)*win)*n/nw
  let vnm = mean(v(outn)*win)*n/nw
  let pkd = vecmax(abs(vd - vm)*win)*1e3
  let pkp = vecmax(abs(v(outp) - vpm)*win)*1e3
  let pkn = vecmax(abs(v(outn) - vnm)*win)*1e3
  let pk = pkd
  if pkp > pk
    let pk = pkp
  end
  if pkn > pk
    let pk = pkn
  end
  * average the supply current; find the kick responses in their windows
  let isup = mean(-vdd#branch*win)*n/nw
  let vmm = vm*1e3
  let kwin = (t ge 300e-9) & (t le 340e-9)
  let kick = vecmax(abs(vd - vm)*kwin)*1e3
  let cwin = (t ge 340e-9) & (t le 380e-9)
  let ckick = vecmax(abs(v(outp) + v(outn) - vpm - vnm)*cwin)*0.5e3
  * print the run's line and keep its figures
  echo "osc: run $run peak $&pk mV (differential $&pkd, outp $&pkp, outn $&pkn) offset $&vmm mV supply $&isup A kick response $&kick mV common-mode kick response $&ckick mV"
  set osc_pk_$run = "$&pk"
  set osc_off_$run = "$&vmm"
  set osc_i_$run = "$&isup"
  set osc_kick_$run = "$&kick"
  set osc_ckick_$run = "$&ckick"
  * keep the first run's kick responses
  strcmp osc_isf "$run" "$osc_first"
  if $osc_isf = 0
    set osc_kick_f = "$&kick"
    set osc_ckick_f = "$&ckick"
  end
end
* take run B's peak and the first run's kick responses
let pkb = $osc_pk_b
let kick = $osc_kick_f
let ckick = $osc_ckick_f
* check each kick at the output, or the bench proves nothing: the
* differential one with tens of mV, the common-mode one with at least 0.1 mV
if kick < 1
  echo "osc: the differential kick did not reach the output (under 1 mV); no figures"
  quit 1
end
if ckick < 0.1
  echo "osc: the common-mode kick did not reach the output (under 0.1 mV); no figures"
  quit 1
end
* print the kick responses and run B's peak
echo "kick_response_mv = $&kick"
echo "cm_kick_response_mv = $&ckick"
echo "peak_code0_mv = $&pkb"
* print run C's peak and the current it adds
if osc_mm = 0 & osc_lim > 0
  let pkc = $osc_pk_c
  let ib = $osc_i_b
  let ic = $osc_i_c
  let extra = (ic - ib)*1e6
  echo "limit_peak_mv = $&pkc"
  echo "limit_extra_ua = $&extra"
end
* print run A's figures and the larger peak of A and B, or with codes 0 the larger of B and C
if osc_tun > 0
  let pka = $osc_pk_a
  let offa = $osc_off_a
  let peak = pka
  if pkb > pka
    let peak = pkb
  end
  echo "peak_tuned_mv = $&pka"
  echo "offset_mv = $&offa"
  echo "vout_peak_mv = $&peak"
else
  if osc_mm = 0
    let peak = pkb
    if pkc > pkb
      let peak = pkc
    end
    echo "coil_peak_mv = $&peak"
  end
end
.endc
.end
