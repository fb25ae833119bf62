* stage2 bench: stage 2 alone
* include the coil, the bias generator, stage 2 and the buffer
.include ../cells/kt_coil.spice
.include ../cells/kt_bias.spice
.include ../cells/kt_stage2.spice
.include ../cells/kt_buffer.spice
* supply and enable the blocks
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* feed the 10 uA reference and the iq2 pin
IREF vdd iref 10u
IQ2 vdd iq2 10u
* set the tuning code to 3
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 0
* drive stage 2's inputs with 1 V of differential AC at 0 V DC
VIP inp 0 dc 0 ac 0.5
VIN inn 0 dc 0 ac -0.5
* place kt_bias in normal mode: lp and hl tied low
XB vdd 0 en iref nb1 nb2 nl ncas vg nbuf 0 0 eng kt_bias
* place stage 2 on its coils, the buffer and the detector's load after it
XS2 vdd 0 eng inp inn tp2 tn2 nb2 nl ncas vg iq2 t0 t1 t2 kt_stage2
XL2P vdd tp2 kt_coil
XL2N vdd tn2 kt_coil
XO vdd 0 en tp2 tn2 outp outn nbuf kt_buffer
RLP outp 0 20k
RLN outn 0 20k
CLP outp 0 150f
CLN outn 0 150f
* start the control script on one thread
.control
set num_threads=1
* run AC 700-1100 MHz; stop if it failed
set s2_before = "$curplot"
ac lin 201 700e6 1100e6
strcmp s2_same "$curplot" "$s2_before"
if $s2_same = 0
  echo "stage2: AC run failed (no fresh plot); no figures"
  quit 1
end
* find tank 2's peak against the inputs; stop if it lies at an end of the sweep
let g = db(mag(v(tp2)-v(tn2))/mag(v(inp)-v(inn)))
let f = real(frequency)
let n = length(f)
let idx = vector(n)
let gmax = vecmax(g)
let ipk = vecmax(idx*(g ge gmax))
if ipk < 1 | ipk > n - 2
  echo "stage2: the peak lies at an end of 700-1100 MHz; no figures"
  quit 1
end
* print the peak's gain and frequency
let gain_pole_db = g[ipk]
let pole_mhz = f[ipk]/1e6
echo "gain_pole_db = $&gain_pole_db"
echo "pole_mhz = $&pole_mhz"
.endc
.end
