* kowtune noise bench
.include fixture.inc
.control
set num_threads=1
source benches/tune.ctl
set tn_before = "$curplot"
ac lin 3 899e6 901e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "noise: AC run failed (no fresh plot); no figures"
  quit 1
end
let a = mag(v(outp)-v(outn))
let a9 = a[1]
set tn_a9 = "$&a9"
set tn_before = "$curplot"
noise v(outp,outn) vsp lin 3 899e6 901e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "noise: .noise run failed (no fresh plot); no figures"
  quit 1
end
* the noise run leaves two plots: the spectrum is the first of them
echo "noise: plot $curplot"
setplot previous
echo "noise: plot $curplot"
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
echo "out_noise_nv_rthz = $&out_nv"
echo "nf_db = $&nf_db"
.endc
.end
