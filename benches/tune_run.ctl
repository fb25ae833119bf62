*ng_script
* trim search: one AC run
* set the stage-1 code pins from the bits of tn_c1
let tn_x = $tn_c1
let tn_b = floor(tn_x) - 2*floor(tn_x/2)
let tn_v = tn_b*$tn_vdd
alter @vt10[dc] = $&tn_v
let tn_b = floor(tn_x/2) - 2*floor(tn_x/4)
let tn_v = tn_b*$tn_vdd
alter @vt11[dc] = $&tn_v
let tn_b = floor(tn_x/4) - 2*floor(tn_x/8)
let tn_v = tn_b*$tn_vdd
alter @vt12[dc] = $&tn_v
* set the stage-2 code pins from the bits of tn_c2
let tn_x = $tn_c2
let tn_b = floor(tn_x) - 2*floor(tn_x/2)
let tn_v = tn_b*$tn_vdd
alter @vt20[dc] = $&tn_v
let tn_b = floor(tn_x/2) - 2*floor(tn_x/4)
let tn_v = tn_b*$tn_vdd
alter @vt21[dc] = $&tn_v
let tn_b = floor(tn_x/4) - 2*floor(tn_x/8)
let tn_v = tn_b*$tn_vdd
alter @vt22[dc] = $&tn_v
* set iq1 and iq2
alter @viq1[dc] = $tn_i1
alter @viq2[dc] = $tn_i2
* run AC 700-1100 MHz on a 2 MHz grid; fail the deck if it failed
set tn_before = "$curplot"
ac lin 201 700e6 1100e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "tune: AC run failed (no fresh plot: operating point not found); deck fails"
  quit 1
end
* count the run
let tn_n = $tn_runs + 1
set tn_runs = "$&tn_n"
* read each stage's tank against its drive: stage 1 against the input pins, stage 2
* against tank 1; each gate takes a capacitive share of that drive (the 4 pF coupling
* against the gate's capacitance), constant over the sweep, so the shape is the
* tank-to-gate ratio's; the nodes are the core's ports, the same in every view
let tn_h1 = mag(v(x1.tp1)-v(x1.tn1))/mag(v(inp)-v(inn))
let tn_h2 = mag(v(x1.tp2)-v(x1.tn2))/mag(v(x1.tp1)-v(x1.tn1))
* take the chain's gain in dB
let tn_gdb = db(mag(v(outp)-v(outn)))
* find the -3 dB edges of stage 1's tank-to-gate ratio, interpolated between grid points
* (2 MHz grid from 700 MHz: index 80 is 860 MHz, 100 is 900, 120 is 940)
let tn_f = real(frequency)
let tn_n = length(tn_f)
let tn_idx = vector(tn_n)
let tn_l1 = vecmax(tn_h1)/sqrt(2)
let tn_ab = tn_h1 ge tn_l1
let tn_i = vecmin(tn_idx + (1-tn_ab)*1e9)
let tn_j = vecmax(tn_idx*tn_ab)
if tn_i < 1 | tn_j > tn_n - 2
  echo "tune: stage-1 band edge outside the AC run in run $tn_runs; deck fails"
  quit 1
end
let tn_k = tn_i - 1
let tn_fa1 = tn_f[tn_k] + 2e6*(tn_l1-tn_h1[tn_k])/(tn_h1[tn_i]-tn_h1[tn_k])
let tn_k = tn_j + 1
let tn_fb1 = tn_f[tn_j] + 2e6*(tn_h1[tn_j]-tn_l1)/(tn_h1[tn_j]-tn_h1[tn_k])
* find stage 2's edges the same way
let tn_l2 = vecmax(tn_h2)/sqrt(2)
let tn_ab = tn_h2 ge tn_l2
let tn_i = vecmin(tn_idx + (1-tn_ab)*1e9)
let tn_j = vecmax(tn_idx*tn_ab)
if tn_i < 1 | tn_j > tn_n - 2
  echo "tune: stage-2 band edge outside the AC run in run $tn_runs; deck fails"
  quit 1
end
let tn_k = tn_i - 1
let tn_fa2 = tn_f[tn_k] + 2e6*(tn_l2-tn_h2[tn_k])/(tn_h2[tn_i]-tn_h2[tn_k])
let tn_k = tn_j + 1
let tn_fb2 = tn_f[tn_j] + 2e6*(tn_h2[tn_j]-tn_l2)/(tn_h2[tn_j]-tn_h2[tn_k])
* take the gain at 900 MHz and the passband's drop below the peak
let tn_g9 = tn_gdb[100]
let tn_gpk = vecmax(tn_gdb)
let tn_gmin = vecmin(tn_gdb[80,120])
* keep each tank's pole (the edges' geometric mean) and Q
let tn_x = sqrt(tn_fa1*tn_fb1)
set tn_f1 = "$&tn_x"
let tn_x = sqrt(tn_fa1*tn_fb1)/(tn_fb1-tn_fa1)
set tn_q1 = "$&tn_x"
let tn_x = sqrt(tn_fa2*tn_fb2)
set tn_f2 = "$&tn_x"
let tn_x = sqrt(tn_fa2*tn_fb2)/(tn_fb2-tn_fa2)
set tn_q2 = "$&tn_x"
set tn_g = "$&tn_g9"
let tn_x = tn_gpk - tn_gmin
set tn_drop = "$&tn_x"
* score the margin: the smaller of the gain over its target and the drop under 3 dB
let tn_ma = tn_g9 - $tn_gt
let tn_mb = 3 - tn_x
if tn_ma < tn_mb
  set tn_m = "$&tn_ma"
else
  set tn_m = "$&tn_mb"
end
* print the run
echo "tune: run $tn_runs codes $tn_c1 $tn_c2 iq $tn_i1 $tn_i2 : f1 $tn_f1 q1 $tn_q1 f2 $tn_f2 q2 $tn_q2 gain $tn_g drop $tn_drop margin $tn_m"
