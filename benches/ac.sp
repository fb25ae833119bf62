* kowtune ac bench
* include the chain in its fixture
.include fixture.inc
* start the control script on one thread
.control
set num_threads=1
* run the trim search (benches/tune.ctl)
source benches/tune.ctl
* run one fine sweep (1 MHz grid) at the chosen codes and iq; stop if it failed
set tn_before = "$curplot"
ac lin 601 600e6 1200e6
strcmp tn_same "$curplot" "$tn_before"
if $tn_same = 0
  echo "ac: final AC run failed (no fresh plot); no figures"
  quit 1
end
* take the differential gain and the frequency grid
let g = db(mag(v(outp)-v(outn)))
let f = real(frequency)
let n = length(f)
let idx = vector(n)
* read the gain at 900 MHz (index 260 is 860 MHz, 300 is 900 MHz, 340 is 940 MHz)
let gain_db = g[300]
* measure the input pins' voltage against the source's 1 V open-circuit voltage
let gp = db(mag(v(inp)-v(inn)))
let pin_loss_db = -gp[300]
* find the peak, the passband's lowest and highest gain and the -3 dB level
let gpk = vecmax(g)
let gmin = vecmin(g[260,340])
let gmax = vecmax(g[260,340])
let g3 = gpk - 3
* find the first and last points at or above the -3 dB level; stop if an edge lies outside the sweep
let ab = g ge g3
let i = vecmin(idx + (1-ab)*1e9)
let j = vecmax(idx*ab)
if i < 1 | j > n - 2
  echo "ac: a -3 dB edge lies outside 600-1200 MHz; no figures"
  quit 1
end
* interpolate the -3 dB edges between grid points
let k = i - 1
let f3lo_mhz = (f[k] + 1e6*(g3-g[k])/(g[i]-g[k]))/1e6
let k = j + 1
let f3hi_mhz = (f[j] + 1e6*(g[j]-g3)/(g[j]-g[k]))/1e6
* take the passband's drop below the peak and its ripple
let passband_drop_db = gpk - gmin
let ripple_db = gmax - gmin
* print the figures, with the trim search's poles and Q
echo "gain_db = $&gain_db"
echo "pin_loss_db = $&pin_loss_db"
echo "passband_drop_db = $&passband_drop_db"
echo "ripple_db = $&ripple_db"
echo "f3lo_mhz = $&f3lo_mhz"
echo "f3hi_mhz = $&f3hi_mhz"
let x = $tn_f1/1e6
echo "pole1_mhz = $&x"
echo "q1 = $tn_q1"
let x = $tn_f2/1e6
echo "pole2_mhz = $&x"
echo "q2 = $tn_q2"
.endc
.end
