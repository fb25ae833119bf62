* buffer bench: kt_buffer alone
* include the bias generator's and the buffer's cells
.include ../cells/kt_bias.spice
.include ../cells/kt_buffer.spice
* supply kt_bias and the buffer apart, and enable both
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VEN en 0 {vdd}
* feed kt_bias its 10 uA reference
IREF vdd iref 10u
* hold the inputs at vdd with 1 V of differential AC on them
VIP inp 0 dc {vdd} ac 0.5
VIN inn 0 dc {vdd} ac -0.5
* place kt_bias in normal mode: lp and hl tied low
XB vdd 0 en iref nb1 nb2 nl ncas vg nbuf 0 0 eng kt_bias
* place the buffer on its own supply
XO vddo 0 en inp inn outp outn nbuf kt_buffer
* load each output with the detector's 150 fF || 20 kohm
RLP outp 0 20k
RLN outn 0 20k
CLP outp 0 150f
CLN outn 0 150f
* start the control script on one thread
.control
set num_threads=1
* solve the operating point and read the buffer's supply current
set bf_before = "$curplot"
op
strcmp bf_same "$curplot" "$bf_before"
if $bf_same = 0
  echo "buffer: operating point failed (no fresh plot); no figures"
  quit 1
end
let idd_ma = -i(vddo)*1e3
set bf_idd = "$&idd_ma"
* sweep three points around 900 MHz and take the middle one
set bf_before = "$curplot"
ac lin 3 899e6 901e6
strcmp bf_same "$curplot" "$bf_before"
if $bf_same = 0
  echo "buffer: AC run failed (no fresh plot); no figures"
  quit 1
end
* check that the sweep's middle point is 900 MHz
let f = real(frequency)
let f9 = f[1]
if f9 < 899.9e6 | f9 > 900.1e6
  echo "buffer: point 1 of the sweep is not 900 MHz; no figures"
  quit 1
end
* check the gain: finite and inside what a follower pair can give
let g = db(mag(v(outp)-v(outn))/mag(v(inp)-v(inn)))
let gain_db = g[1]
if gain_db > 0 | gain_db < -40
  echo "buffer: gain $&gain_db dB is outside 0 to -40 dB; no figures"
  quit 1
end
* print the figures
echo "gain_db = $&gain_db"
echo "idd_ma = $bf_idd"
.endc
.end
