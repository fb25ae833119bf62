* kowtune iip3 bench: two-tone input IP3 at 895 and 905 MHz, after the trim
* search, enabled from the start (no wake-up). Each tone has -60 dBm of
* available power from the 100 ohm differential source (0.894 mV peak
* open-circuit). After 200 ns of settling, the output's tones and third-order
* products (885 and 915 MHz) are read by a Fourier sum over 200 ns (one period
* of the 5 MHz common divisor). IIP3 = Pin + (Pfund - Pim3)/2, the lower of the
* two sides.
.include fixture.inc
.control
set num_threads=1
source benches/tune.ctl
* -60 dBm available from 100 ohm: Vpeak = sqrt(8 x 100 x 1e-9) = 0.894 mV differential
alter @vsp[sin] = [ 0 0.44721m 895e6 ]
alter @vsn[sin] = [ 0 -0.44721m 895e6 ]
alter @vsp2[sin] = [ 0 0.44721m 905e6 ]
alter @vsn2[sin] = [ 0 -0.44721m 905e6 ]
option reltol=1e-5
save outp outn
set tn_before = "$curplot"
tran 10p 400n 0 10p
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "iip3: transient failed (no fresh plot); no figures"
  quit 1
end
linearize outp outn
let vd = v(outp) - v(outn)
let t = time
let n = length(t)
let win = t ge 200e-9
let nw = mean(win)*n
if nw < 1000
  echo "iip3: window empty; no figures"
  quit 1
end
let w = 2*pi*885e6
let a885 = 2*sqrt((mean(vd*cos(w*t)*win)*n/nw)^2 + (mean(vd*sin(w*t)*win)*n/nw)^2)
let w = 2*pi*895e6
let a895 = 2*sqrt((mean(vd*cos(w*t)*win)*n/nw)^2 + (mean(vd*sin(w*t)*win)*n/nw)^2)
let w = 2*pi*905e6
let a905 = 2*sqrt((mean(vd*cos(w*t)*win)*n/nw)^2 + (mean(vd*sin(w*t)*win)*n/nw)^2)
let w = 2*pi*915e6
let a915 = 2*sqrt((mean(vd*cos(w*t)*win)*n/nw)^2 + (mean(vd*sin(w*t)*win)*n/nw)^2)
if a885 <= 0 | a915 <= 0 | a895 < 1e-3
  echo "iip3: tones not found at the output; no figures"
  quit 1
end
let lo = -60 + 10*log10(a895/a885)
let hi = -60 + 10*log10(a905/a915)
let iip3_dbm = lo
if hi < lo
  let iip3_dbm = hi
end
let tone_gain_db = 20*log10(a895/0.8944e-3)
let im3_dbc = 20*log10(a885/a895)
echo "tone_gain_db = $&tone_gain_db"
echo "im3_dbc = $&im3_dbc"
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
