*ng_script
* trim search
* read the bench's supply, IQ_MAX and held codes and iq from the fixture's .csparam lines
set tn_vdd = "$&vddv"
set tn_iqmax = "$&iqmaxv"
set tn_fix1 = "$&fix1"
set tn_fix2 = "$&fix2"
set tn_fixi1 = "$&fixi1"
set tn_fixi2 = "$&fixi2"
* set the scripts' folder and start the count of AC runs
set tn_dir = benches
set tn_runs = 0
* set the gain the search scores against: the specification's 30 dB, or the
* high-linearity mode's 10 dB; in that mode the neg-gm cells are off, so iq is held at
* half scale and the search chooses the codes alone
set tn_gt = 30
if modehl > 0
  set tn_gt = 10
  if $tn_fixi1 < 0
    let tn_x = $tn_iqmax/2
    set tn_fixi1 = "$&tn_x"
  end
  if $tn_fixi2 < 0
    let tn_x = $tn_iqmax/2
    set tn_fixi2 = "$&tn_x"
  end
end
* -- step 1: start at codes 3 and half-scale iq, or at the held ones, and run once
set tn_c1 = 3
set tn_c2 = 3
if $tn_fix1 >= 0
  set tn_c1 = $tn_fix1
end
if $tn_fix2 >= 0
  set tn_c2 = $tn_fix2
end
let tn_x = $tn_iqmax/2
set tn_i1 = "$&tn_x"
set tn_i2 = "$&tn_x"
if $tn_fixi1 >= 0
  set tn_i1 = $tn_fixi1
end
if $tn_fixi2 >= 0
  set tn_i2 = $tn_fixi2
end
source $tn_dir/tune_run.ctl
* stop after this one run at a held point (codes and iq all given: make typ, make rc)
set tn_held = 0
if $tn_fix1 >= 0 & $tn_fix2 >= 0 & $tn_fixi1 >= 0 & $tn_fixi2 >= 0
  set tn_held = 1
end
if $tn_held = 0
  * -- step 2: move the codes toward the designed poles
  repeat 2
    * move each code by its pole's distance from the target (2.5 % a code), within 0 to 7
    let tn_x = floor($tn_c1 + ($tn_f1 - 850e6)/(0.025*850e6) + 0.5)
    if tn_x < 0
      let tn_x = 0
    end
    if tn_x > 7
      let tn_x = 7
    end
    if $tn_fix1 < 0
      set tn_c1 = "$&tn_x"
    end
    let tn_x = floor($tn_c2 + ($tn_f2 - 948e6)/(0.025*948e6) + 0.5)
    if tn_x < 0
      let tn_x = 0
    end
    if tn_x > 7
      let tn_x = 7
    end
    if $tn_fix2 < 0
      set tn_c2 = "$&tn_x"
    end
    source $tn_dir/tune_run.ctl
  end
  * -- step 3: bisect iq toward the designed Q (a held iq holds both ends of its bisection)
  set tn_lo1 = 0
  set tn_hi1 = $tn_iqmax
  set tn_lo2 = 0
  set tn_hi2 = $tn_iqmax
  if $tn_fixi1 >= 0
    set tn_lo1 = $tn_fixi1
    set tn_hi1 = $tn_fixi1
  end
  if $tn_fixi2 >= 0
    set tn_lo2 = $tn_fixi2
    set tn_hi2 = $tn_fixi2
  end
  * halve each bracket six times on its Q target (10.5 for tank 1, 11.0 for tank 2)
  repeat 6
    if $tn_q1 < 10.5
      set tn_lo1 = $tn_i1
    else
      set tn_hi1 = $tn_i1
    end
    if $tn_q2 < 11.0
      set tn_lo2 = $tn_i2
    else
      set tn_hi2 = $tn_i2
    end
    let tn_x = ($tn_lo1 + $tn_hi1)/2
    set tn_i1 = "$&tn_x"
    let tn_x = ($tn_lo2 + $tn_hi2)/2
    set tn_i2 = "$&tn_x"
    source $tn_dir/tune_run.ctl
  end
  * -- step 4: try the code pairs around the result, at this iq
  * start from this point as the best
  set tn_bc1 = $tn_c1
  set tn_bc2 = $tn_c2
  set tn_bi1 = $tn_i1
  set tn_bi2 = $tn_i2
  set tn_bm = $tn_m
  set tn_k1 = $tn_c1
  set tn_k2 = $tn_c2
  * run each neighbouring pair within 0 to 7 that no held code rules out; keep the best margin
  foreach tn_d1 -1 0 1
    foreach tn_d2 -1 0 1
      let tn_a = $tn_k1 + $tn_d1
      let tn_b = $tn_k2 + $tn_d2
      let tn_ok = (tn_a >= 0) & (tn_a <= 7) & (tn_b >= 0) & (tn_b <= 7)
      if $tn_fix1 >= 0 & $tn_d1 <> 0
        let tn_ok = 0
      end
      if $tn_fix2 >= 0 & $tn_d2 <> 0
        let tn_ok = 0
      end
      if $tn_d1 = 0 & $tn_d2 = 0
        let tn_ok = 0
      end
      if tn_ok > 0
        set tn_c1 = "$&tn_a"
        set tn_c2 = "$&tn_b"
        source $tn_dir/tune_run.ctl
        if $tn_m > $tn_bm
          set tn_bm = $tn_m
          set tn_bc1 = $tn_c1
          set tn_bc2 = $tn_c2
        end
      end
    end
  end
  * -- step 5: bisect iq again at the best pair
  set tn_c1 = $tn_bc1
  set tn_c2 = $tn_bc2
  set tn_lo1 = 0
  set tn_hi1 = $tn_iqmax
  set tn_lo2 = 0
  set tn_hi2 = $tn_iqmax
  let tn_x = $tn_iqmax/2
  set tn_i1 = "$&tn_x"
  set tn_i2 = "$&tn_x"
  if $tn_fixi1 >= 0
    set tn_lo1 = $tn_fixi1
    set tn_hi1 = $tn_fixi1
    set tn_i1 = $tn_fixi1
  end
  if $tn_fixi2 >= 0
    set tn_lo2 = $tn_fixi2
    set tn_hi2 = $tn_fixi2
    set tn_i2 = $tn_fixi2
  end
  source $tn_dir/tune_run.ctl
  * halve each bracket six times, as in step 3
  repeat 6
    if $tn_q1 < 10.5
      set tn_lo1 = $tn_i1
    else
      set tn_hi1 = $tn_i1
    end
    if $tn_q2 < 11.0
      set tn_lo2 = $tn_i2
    else
      set tn_hi2 = $tn_i2
    end
    let tn_x = ($tn_lo1 + $tn_hi1)/2
    set tn_i1 = "$&tn_x"
    let tn_x = ($tn_lo2 + $tn_hi2)/2
    set tn_i2 = "$&tn_x"
    source $tn_dir/tune_run.ctl
  end
  * go back to step 4's iq if it gave the better margin
  if $tn_m < $tn_bm
    set tn_i1 = $tn_bi1
    set tn_i2 = $tn_bi2
    source $tn_dir/tune_run.ctl
  end
end
* print the chosen codes and iq and the count of AC runs
let tn_x = $tn_i1*1e6
let tn_y = $tn_i2*1e6
echo "tune1 = $tn_c1"
echo "tune2 = $tn_c2"
echo "iq1_ua = $&tn_x"
echo "iq2_ua = $&tn_y"
echo "tune_ac_runs = $tn_runs"
