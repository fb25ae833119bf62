* kowtune noise bench
* include the chain in its fixture
.include fixture.inc
* start the control script on one thread
.control
set num_threads=1
* run the trim search (benches/tune.ctl)
source benches/tune.ctl
* run AC around 900 MHz for the chain's gain from the source; stop if it failed
set tn_before = "$curplot"
ac lin 3 899e6 901e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "noise: AC run failed (no fresh plot); no figures"
  quit 1
end
* keep the gain at 900 MHz
let a = mag(v(outp)-v(outn))
let a9 = a[1]
set tn_a9 = "$&a9"
* run .noise around 900 MHz; stop if it failed
set tn_before = "$curplot"
noise v(outp,outn) vsp lin 3 899e6 901e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "noise: .noise run failed (no fresh plot); no figures"
  quit 1
end
* go back to the spectrum: the noise run leaves two plots, the spectrum the first of them
echo "noise: plot $curplot"
setplot previous
echo "noise: plot $curplot"
* compute the noise figure against the 100 ohm source's noise at 290 K; stop on no noise
let on = onoise_spectrum[1]
let a9 = $tn_a9
let k = 1.380649e-23
let nsrc = a9*a9*4*k*290*100
let nf = 1 + on*on/nsrc
if on*on <= 0
  echo "noise: no output noise from the chain, which cannot be; no figures"
  quit 1
end
let nf_db = 10*log10(nf)
let out_nv = on*1e9
* print the figures
echo "out_noise_nv_rthz = $&out_nv"
echo "nf_db = $&nf_db"
.endc
.end
