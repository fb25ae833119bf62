* stage1 bench: stage 1 alone
* include the coil, the bias generator and both stages (stage 2 is stage 1's load)
.include ../cells/kt_coil.spice
.include ../cells/kt_bias.spice
.include ../cells/kt_stage1.spice
.include ../cells/kt_stage2.spice
* supply and enable the blocks
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* feed the 10 uA reference and both iq pins
IREF vdd iref 10u
IQ1 vdd iq1 10u
IQ2 vdd iq2 10u
* set both stages' tuning codes to 3
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
* drive the input pins from the 100 ohm source: 1 V of differential AC, noiseless
VIP sp 0 dc 0 ac 0.5
VIN sn 0 dc 0 ac -0.5
RSP sp inp 50 noisy=0
RSN sn inn 50 noisy=0
* place kt_bias in normal mode: lp and hl tied low
XB vdd 0 en iref nb1 nb2 nl ncas vg nbuf 0 0 eng kt_bias
* place stage 1 on its coils, and stage 2 on its coils as its load
XS1 vdd 0 eng inp inn tp1 tn1 nb1 nl ncas vg iq1 t0 t1 t2 kt_stage1
XL1P vdd tp1 kt_coil
XL1N vdd tn1 kt_coil
XS2 vdd 0 eng tp1 tn1 tp2 tn2 nb2 nl ncas vg iq2 t0 t1 t2 kt_stage2
XL2P vdd tp2 kt_coil
XL2N vdd tn2 kt_coil
* start the control script on one thread
.control
set num_threads=1
* run AC 700-1100 MHz; stop if it failed
set s1_before = "$curplot"
ac lin 201 700e6 1100e6
strcmp s1_same "$curplot" "$s1_before"
if $s1_same = 0
  echo "stage1: AC run failed (no fresh plot); no figures"
  quit 1
end
* find tank 1's peak against the input pins; stop if it lies at an end of the sweep
let g = db(mag(v(tp1)-v(tn1))/mag(v(inp)-v(inn)))
let f = real(frequency)
let n = length(f)
let idx = vector(n)
let gmax = vecmax(g)
let ipk = vecmax(idx*(g ge gmax))
if ipk < 1 | ipk > n - 2
  echo "stage1: the peak lies at an end of 700-1100 MHz; no figures"
  quit 1
end
* keep the peak's gain and frequency
let gain_pole_db = g[ipk]
let pole_mhz = f[ipk]/1e6
set s1_gain = "$&gain_pole_db"
set s1_pole = "$&pole_mhz"
* keep the gain from the source at 900 MHz (point 100 of the sweep), then run the tank's noise
* there (each analysis solves its own operating point, the costly part with R+C)
let a = mag(v(tp1)-v(tn1))
let a9 = a[100]
let f9 = f[100]
if f9 < 899.9e6 | f9 > 900.1e6
  echo "stage1: point 100 of the sweep is not 900 MHz; no figures"
  quit 1
end
set s1_a9 = "$&a9"
* run .noise on tank 1 around 900 MHz; stop if it failed
set s1_before = "$curplot"
noise v(tp1,tn1) vip lin 3 899e6 901e6
strcmp s1_same "$curplot" "$s1_before"
if $s1_same = 0
  echo "stage1: .noise run failed (no fresh plot); no figures"
  quit 1
end
* go back to the spectrum: the noise run leaves two plots, the spectrum the first of them
setplot previous
* compute the noise figure against the source's noise at 290 K; stop on no noise
let on = onoise_spectrum[1]
let a9 = $s1_a9
if on*on <= 0
  echo "stage1: no noise on the tank, which cannot be; no figures"
  quit 1
end
let nf_db = 10*log10(1 + on*on/(a9*a9*4*1.380649e-23*290*100))
* print the figures
echo "gain_pole_db = $s1_gain"
echo "pole_mhz = $s1_pole"
echo "nf_db = $&nf_db"
.endc
.end
