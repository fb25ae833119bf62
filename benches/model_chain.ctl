*ng_script
* model bench: the chain's runs
* run the trim search (benches/tune.ctl)
source benches/tune.ctl
* run AC 600-1200 MHz; stop if it failed
set tn_before = "$curplot"
ac lin 601 600e6 1200e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "model: chain AC run failed (no fresh plot); no figures"
  quit 1
end
* read the differential node voltages; the gate nodes md_g1p ... come from the deck
* (benches/model.py names them as the netlist has them)
let f = real(frequency)
let vin = v(inp) - v(inn)
let iin = (v(sp) - v(inp))/50
let vg1 = v($md_g1p) - v($md_g1n)
let vt1 = v(x1.tp1) - v(x1.tn1)
let vg2 = v($md_g2p) - v($md_g2n)
let vt2 = v(x1.tp2) - v(x1.tn2)
let vo = v(outp) - v(outn)
* split them into real and imaginary parts and write them to chain_ac.txt
let vin_re = real(vin)
let vin_im = imag(vin)
let iin_re = real(iin)
let iin_im = imag(iin)
let vg1_re = real(vg1)
let vg1_im = imag(vg1)
let vt1_re = real(vt1)
let vt1_im = imag(vt1)
let vg2_re = real(vg2)
let vg2_im = imag(vg2)
let vt2_re = real(vt2)
let vt2_im = imag(vt2)
let vo_re = real(vo)
let vo_im = imag(vo)
set wr_singlescale
set wr_vecnames
wrdata $md_dir/chain_ac.txt f vin_re vin_im iin_re iin_im vg1_re vg1_im vt1_re vt1_im vg2_re vg2_im vt2_re vt2_im vo_re vo_im
* run .noise around 900 MHz; stop if it failed
set tn_before = "$curplot"
noise v(outp,outn) vsp lin 3 899e6 901e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "model: chain .noise run failed (no fresh plot); no figures"
  quit 1
end
* go back to the spectrum and print the output noise; stop on no noise
setplot previous
let on = onoise_spectrum[1]
if on <= 0
  echo "model: no output noise from the chain, which cannot be; no figures"
  quit 1
end
echo "chain_onoise_v_rthz = $&on"
* -- run the wake transient (the wake bench's method on a shorter run); stop if it failed
alter @vsp[sin] = [ 0 50u 900e6 ]
alter @vsn[sin] = [ 0 -50u 900e6 ]
alter @ven[pulse] = [ 0 $tn_vdd 20n 1n 1n 10u 20u ]
save outp outn iref iq1 iq2 vdd#branch vrs#branch
set tn_before = "$curplot"
tran 50p 1.02u 0 50p
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "model: chain wake transient failed (no fresh plot); no figures"
  quit 1
end
* take the waveforms on the 50 ps grid
linearize outp outn iref iq1 iq2 vdd#branch vrs#branch
let vd = v(outp) - v(outn)
* set the wake bench's 10 ns window (200 points of 50 ps); find the envelope (benches/envelope.ctl)
set env_w = 200
set env_lo = 0.8e-6
set env_hi = 1.0e-6
source benches/envelope.ctl
if $env_ok = 0
  echo "model: chain wake transient: no figures"
  quit 1
end
* average the supply current, the output common mode and the reference pins over 0.8-1.0 us
let isup = -vdd#branch - vrs#branch
let wl = (t ge 0.8e-6) & (t le 1.0e-6)
let nwl = mean(wl)*n
let i_on = mean(isup*wl)*n/nwl
let i_on_ma = i_on*1e3
let vcm = mean((v(outp) + v(outn))*wl)*n/nwl/2
let v_iref = mean(v(iref)*wl)*n/nwl
let v_iq1 = mean(v(iq1)*wl)*n/nwl
let v_iq2 = mean(v(iq2)*wl)*n/nwl
* integrate the supply charge
let qsup = integ(isup)
let k0 = vecmax(vector(n)*(t le 20e-9))
* take the energy of one 350 ns window from the enable edge at 20 ns
let e_win_ns = 350
let k1 = vecmax(vector(n)*(t le 370e-9))
let e_win_nj = (qsup[k1] - qsup[k0])*$tn_vdd*1e9
* write the envelope against the time from the edge to chain_wake.txt
let env_t_ns = (te - 20e-9)*1e9
let env_rel = amp/aset
unset wr_singlescale
set wr_vecnames
wrdata $md_dir/chain_wake.txt env_t_ns env_rel
* print the figures
echo "chain_settled_mv = $&aset"
echo "chain_t_wake_ns = $&t_wake_ns"
echo "chain_i_on_ma = $&i_on_ma"
echo "chain_vocm_v = $&vcm"
echo "chain_v_iref_v = $&v_iref"
echo "chain_v_iq1_v = $&v_iq1"
echo "chain_v_iq2_v = $&v_iq2"
echo "chain_e_window_nj = $&e_win_nj"
echo "chain_window_ns = $&e_win_ns"
