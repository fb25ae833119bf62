* kowtune osc bench: no self-oscillation at full-scale negative gm
* (design review DR5, DR6; first-cut review FC1, FC2). The trim search picks
* the codes; then iq1 and iq2 go to full scale (IQ_MAX) and the input stays
* terminated in its 100 ohm. Each transient starts from the off state, with
* the outside references on (their pins float while en is low); en steps up
* at 20 ns. Kicks of 100 uA for 1 ns: differential into tank 1 at 300 ns and
* tank 2 at 320 ns, common-mode (into both sides at once) into tank 1 at
* 340 ns and tank 2 at 360 ns.
* The oscillation figure of a run is the largest of: the differential
* output's peak less its mean, and each output's (outp, outn) own peak less
* its mean, over 1.02-1.22 us (from 1 us after enable). The differential mean
* is printed apart as the offset.
* Window's end (CI time): each run lasted 1.52 us with the window 1.02-1.52 us;
* it now ends at 1.22 us (180 cycles of 900 MHz; a full period of anything
* above 5 MHz), its start, the specification's 1 us after enable, unchanged.
* The end hardly bears on the verdict: a mode that does not grow peaks at the
* window's start whatever its end, and one that grows is at 1.02 us already
* above its kick response (differential 30-48 mV, common-mode 12-16 mV in the
* runs below; checked >= 1 mV and >= 0.1 mV). Only a mode kicked below 1 mV
* that grows with a time constant of 0.37-0.50 us would have reached 1 mV by
* 1.52 us and not by 1.22 us. Measured with signoff sim
* signoff/kowtune.toml osc --corner C --samples 0, both stages extracted
* (C only), 1.52 us -> 1.22 us, at tt / ss_hot / ss_cold / ff_cold / ff_hot:
*   vout_peak_mv  4.77e-5 / 1.75e-4 / 2.72e-4 / 7.27e-7 / 1.80e-6 ->
*                 3.58e-5 / 1.29e-4 / 1.96e-4 / 5.87e-7 / 1.44e-6
*   limit_peak_mv 4.72e-5 / 1.74e-4 / 2.70e-4 / 7.20e-7 / 1.78e-6 ->
*                 3.55e-5 / 1.28e-4 / 1.95e-4 / 5.81e-7 / 1.42e-6
*   CPU-s (user time of the whole signoff sim) 64.1 / 60.2 / 58.7 / 61.1 / 59.2 ->
*                 54.9 / 46.4 / 47.3 / 52.9 / 48.4
* the mismatch row at ff_cold (10 samples, -j 1): largest 1.20e-6 -> 9.63e-7 mV,
* 474 -> 397 CPU-s. Planted faults, on copies, 1.52 us -> 1.22 us:
* neggm_past_loss vout_peak_mv 389.29 -> 389.13 mV at ff_cold (at tt, ss_hot,
* ss_cold and ff_hot it does not oscillate with either end: 4.8e-5 to 2.7e-4 mV);
* neggm_limiter_on_en limit_peak_mv 1076.7 / 852.5 / 977.0 / 1180.5 / 1191.2 ->
* 1075.9 / 852.0 / 978.6 / 1181.0 / 1192.3 mV. The coil-window bench
* (benches/osc_coil.sp, which includes this deck) at ff_cold: coil_peak_mv
* 6.02e-7 -> 4.86e-7 mV, 56.3 -> 42.7 CPU-s.
*   run A: the tuned codes, iq at IQ_MAX     run B: codes 0 (highest-frequency
*          state), iq at IQ_MAX
*   run C: codes 0 with iq at 10 x IQ_MAX (200 uA) from references on a 3.3 V
*          supply, so the pins really carry it: the neg-gm limit (FC1)
* vout_peak_mv is the larger of runs A and B; limit_peak_mv is run C's.
* Run C serves the neg-gm limit row alone, which has no mismatch samples: in a
* mismatch sample (the kit's MC_MM_SWITCH = 1) it is not run and its figures
* are not printed; runs A and B, which the mismatch row reads, always run.
* limit_extra_ua is the supply current that run C draws above run B: the
* extra tail current that ten times the full-scale iq still buys.
* With osc_tuned = 0 (the coil-window bench, benches/osc_coil.sp, which
* includes this deck) only runs B and C are run, at codes 0, and the trim
* search, which they do not use, is left out; the kicks are checked on run B,
* and coil_peak_mv, the larger of runs B and C, is printed in place of
* vout_peak_mv, peak_tuned_mv and offset_mv. With osc_limit = 0 (the
* high-linearity bench, benches/osc_hl.sp) run C is not run and
* limit_peak_mv and limit_extra_ua are not printed.
.include fixture.inc
.param osc_tuned=1
.param osc_limit=1
.csparam osc_mm={MC_MM_SWITCH}
.csparam osc_tun={osc_tuned}
.csparam osc_lim={osc_limit}
IK1 x1.tp1 x1.tn1 dc 0 pulse(0 100u 300n 0.1n 0.1n 1n 10u)
IK2 x1.tp2 x1.tn2 dc 0 pulse(0 100u 320n 0.1n 0.1n 1n 10u)
IKC1P x1.tp1 0 dc 0 pulse(0 100u 340n 0.1n 0.1n 1n 10u)
IKC1N x1.tn1 0 dc 0 pulse(0 100u 340n 0.1n 0.1n 1n 10u)
IKC2P x1.tp2 0 dc 0 pulse(0 100u 360n 0.1n 0.1n 1n 10u)
IKC2N x1.tn2 0 dc 0 pulse(0 100u 360n 0.1n 0.1n 1n 10u)
.control
set num_threads=1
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
alter @ven[pulse] = [ 0 $tn_vdd 20n 1n 1n 10u 20u ]
save outp outn vdd#branch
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
foreach run $osc_runs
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
  set tn_before = "$curplot"
  * run to 1.22 us: enable at 20 ns, the measuring window 1.02-1.22 us (see the header)
  tran 50p 1.22u 0 50p
  strcmp tn_same "$curplot" "$tn_before"
  if $tn_same = 0
    echo "osc: transient $run failed (no fresh plot); no figures"
    quit 1
  end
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
  let isup = mean(-vdd#branch*win)*n/nw
  let vmm = vm*1e3
  let kwin = (t ge 300e-9) & (t le 340e-9)
  let kick = vecmax(abs(vd - vm)*kwin)*1e3
  let cwin = (t ge 340e-9) & (t le 380e-9)
  let ckick = vecmax(abs(v(outp) + v(outn) - vpm - vnm)*cwin)*0.5e3
  echo "osc: run $run peak $&pk mV (differential $&pkd, outp $&pkp, outn $&pkn) offset $&vmm mV supply $&isup A kick response $&kick mV common-mode kick response $&ckick mV"
  set osc_pk_$run = "$&pk"
  set osc_off_$run = "$&vmm"
  set osc_i_$run = "$&isup"
  set osc_kick_$run = "$&kick"
  set osc_ckick_$run = "$&ckick"
  strcmp osc_isf "$run" "$osc_first"
  if $osc_isf = 0
    set osc_kick_f = "$&kick"
    set osc_ckick_f = "$&ckick"
  end
end
let pkb = $osc_pk_b
let kick = $osc_kick_f
let ckick = $osc_ckick_f
* each kick must be seen at the output, or the bench proves nothing: the
* differential one with tens of mV, the common-mode one with at least 0.1 mV
if kick < 1
  echo "osc: the differential kick did not reach the output (under 1 mV); no figures"
  quit 1
end
if ckick < 0.1
  echo "osc: the common-mode kick did not reach the output (under 0.1 mV); no figures"
  quit 1
end
echo "kick_response_mv = $&kick"
echo "cm_kick_response_mv = $&ckick"
echo "peak_code0_mv = $&pkb"
if osc_mm = 0 & osc_lim > 0
  let pkc = $osc_pk_c
  let ib = $osc_i_b
  let ic = $osc_i_c
  let extra = (ic - ib)*1e6
  echo "limit_peak_mv = $&pkc"
  echo "limit_extra_ua = $&extra"
end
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
