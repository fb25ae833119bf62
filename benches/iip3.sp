* kowtune iip3 bench
* include the chain in its fixture
.include fixture.inc
* set the lowest of the five levels, 10 dB apart (dBm a tone)
.param iip3_start=-85
* set how far (dB) the smaller product must stand above the larger empty bin for a level
* to be used: 60 dB keeps numerical residue out of the products
.param iip3_floor_db=60
* hand both to the control script
.csparam ipstart={iip3_start}
.csparam ipfloor={iip3_floor_db}
* start the control script on one thread
.control
set num_threads=1
* run the trim search (benches/tune.ctl)
source benches/tune.ctl
* tighten reltol for the products, and keep the outputs
option reltol=1e-5
save outp outn
* step up through the levels until two are usable
set ip_bad = 0
set ip_k = 0
foreach ip_j 0 1 2 3 4
  * take this level (dBm a tone)
  let ip_x = ipstart + 10*$ip_j
  set ip_p = "$&ip_x"
  if $ip_bad = 0 & $ip_k < 2
    * set each tone's per-side peak: half the differential EMF
    let ip_v = sqrt(8*100*1e-3*10^($ip_p/10))/2
    let ip_vn = -ip_v
    alter @vsp[sin] = [ 0 $&ip_v 895e6 ]
    alter @vsn[sin] = [ 0 $&ip_vn 895e6 ]
    alter @vsp2[sin] = [ 0 $&ip_v 905e6 ]
    alter @vsn2[sin] = [ 0 $&ip_vn 905e6 ]
    * run 500 ns from 100 ns at 10 ps; stop on a failed run
    set ip_before = "$curplot"
    tran 10p 500n 100n 10p
    strcmp ip_same "$curplot" "$ip_before"
    if $ip_same = 0
      echo "iip3: transient at $ip_p dBm failed (no fresh plot); no figures"
      set ip_bad = 1
    end
    * take the differential output on its 10 ps grid; check it: 40001 points from 100 ns
    if $ip_bad = 0
      let vd = v(outp) - v(outn)
      linearize vd
      let ip_t = time
      let ip_n = length(ip_t)
      let ip_t0 = ip_t[0]
      if ip_n <> 40001 | abs(ip_t0 - 100e-9) > 1e-15
        echo "iip3: grid at $ip_p dBm is not 40001 points from 100 ns; no figures"
        set ip_bad = 1
      end
    end
    * measure each tone's and product's bin in two 200 ns windows
    if $ip_bad = 0
      foreach ip_w 1 2
        let ip_lo = ($ip_w - 1)*20000
        let ip_hi = ip_lo + 19999
        let ip_tw = ip_t[ip_lo,ip_hi]
        let ip_vw = vd[ip_lo,ip_hi]
        foreach ip_f 885 890 895 905 910 915
          let ip_om = 2*pi*$ip_f*1e6
          let ip_a = 2*sqrt(mean(ip_vw*cos(ip_om*ip_tw))^2 + mean(ip_vw*sin(ip_om*ip_tw))^2)
          set ip_a{$ip_f}_{$ip_w} = "$&ip_a"
        end
      end
      * check the tones: a gain of at least 10 dB over the differential EMF
      let ip_e = sqrt(8*100*1e-3*10^($ip_p/10))
      if $ip_a895_2 < 3.16*ip_e | $ip_a905_2 < 3.16*ip_e
        echo "iip3: tones at $ip_p dBm not found at the output; no figures"
        set ip_bad = 1
      end
    end
    if $ip_bad = 0
      * compare the floor, the larger empty bin, with the smaller product (second window)
      let ip_fl = $ip_a890_2
      if $ip_a910_2 > ip_fl
        let ip_fl = $ip_a910_2
      end
      let ip_pm = $ip_a885_2
      if $ip_a915_2 < ip_pm
        let ip_pm = $ip_a915_2
      end
      if ip_pm < 10^(ipfloor/20)*ip_fl
        if $ip_k > 0
          echo "iip3: products at $ip_p dBm are within $&ipfloor dB of the empty bins, above a level where they were not; no iip3"
          set ip_bad = 1
        else
          echo "iip3: products at $ip_p dBm are within $&ipfloor dB of the empty bins: level not used, 10 dB up"
        end
      else
        * check settling: the products in the two windows
        let ip_d1 = abs(20*log10($ip_a885_1/$ip_a885_2))
        let ip_d2 = abs(20*log10($ip_a915_1/$ip_a915_2))
        if ip_d1 > 0.1 | ip_d2 > 0.1
          echo "iip3: products at $ip_p dBm differ by more than 0.1 dB between the windows (not settled); no iip3"
          set ip_bad = 1
        else
          * keep the second window's figures of this level
          let ip_x = $ip_k + 1
          set ip_k = "$&ip_x"
          set ip_lv{$ip_k} = $ip_p
          set ip_e{$ip_k} = "$&ip_e"
          set ip_l{$ip_k} = "$ip_a885_2"
          set ip_f{$ip_k} = "$ip_a895_2"
          set ip_g{$ip_k} = "$ip_a905_2"
          set ip_u{$ip_k} = "$ip_a915_2"
        end
      end
    end
  end
end
* stop unless two levels were usable
if $ip_bad = 0 & $ip_k < 2
  echo "iip3: no two usable levels among the five from iip3_start; no iip3"
  set ip_bad = 1
end
if $ip_bad = 1
  quit 1
end
* take the figures from the second window of each level (l, u: lower and upper products;
* f, g: the 895 and 905 MHz tones)
* find the IM3 slopes; keep the one farther from 3
let ip_dp = $ip_lv2 - ($ip_lv1)
let im3_slope_lower = 20*log10($ip_l2/$ip_l1)/ip_dp
let im3_slope_upper = 20*log10($ip_u2/$ip_u1)/ip_dp
let im3_slope = im3_slope_lower
if abs(im3_slope_upper - 3) > abs(im3_slope_lower - 3)
  let im3_slope = im3_slope_upper
end
* take the dBc of the worse side at each level
let ip_cl = 20*log10($ip_l1/$ip_f1)
let ip_cu = 20*log10($ip_u1/$ip_g1)
let im3_dbc_low = ip_cl
if ip_cu > ip_cl
  let im3_dbc_low = ip_cu
end
let ip_cl = 20*log10($ip_l2/$ip_f2)
let ip_cu = 20*log10($ip_u2/$ip_g2)
let im3_dbc_high = ip_cl
if ip_cu > ip_cl
  let im3_dbc_high = ip_cu
end
* take the tone gain at the lower level, the lower of the two tones, against the EMF
let ip_x = 20*log10($ip_f1/$ip_e1)
let tone_gain_db = 20*log10($ip_g1/$ip_e1)
if ip_x < tone_gain_db
  let tone_gain_db = ip_x
end
* print the figures
echo "im3_slope = $&im3_slope"
echo "im3_slope_lower = $&im3_slope_lower"
echo "im3_slope_upper = $&im3_slope_upper"
echo "im3_dbc_low = $&im3_dbc_low"
echo "im3_dbc_high = $&im3_dbc_high"
echo "tone_gain_db = $&tone_gain_db"
echo "im3_level_low_dbm = $ip_lv1"
* stop unless the IM3 slope is 3 +- 0.3 dB/dB
if abs(im3_slope_lower - 3) > 0.3 | abs(im3_slope_upper - 3) > 0.3
  echo "iip3: IM3 slope outside 3 +- 0.3 dB/dB between $ip_lv1 and $ip_lv2 dBm: the products are not third-order (limiting or a floor); no iip3"
  quit 1
end
* extrapolate the IIP3 from the lower level and print it
let iip3_dbm = $ip_lv1 - im3_dbc_low/2
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
