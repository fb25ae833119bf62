*ng_script
* envelope.ctl: the load's 900 MHz amplitude against time and the wake-up time,
* for the wake bench, the model bench's chain run and its model runs.
* In:  the differential load voltage vd, on a uniform grid (after linearize);
*      variables env_w (points in the 10 ns window) and env_lo, env_hi (the
*      settled window, s); the enable edge is at 20 ns.
* Out: vectors amp (amplitude by I/Q over the 10 ns window that ends at each
*      point, so each time is read late by at most 10 ns), te (the end of each
*      window), aset (the settled amplitude: the mean of amp over the settled
*      window) and t_wake_ns (the last time after the edge at which amp lies
*      outside +-1 dB of aset); variable env_ok: 1, or 0 after a message (the
*      settled window empty, or no tone: aset under 0.1 mV).
let t = time
let n = length(t)
let w = $env_w
let si = integ(vd*cos(2*pi*900e6*t))
let sq = integ(vd*sin(2*pi*900e6*t))
let m = n - w
let ai = (si[w,n-1] - si[0,m-1])/10e-9
let aq = (sq[w,n-1] - sq[0,m-1])/10e-9
let amp = 2*sqrt(ai*ai + aq*aq)
let te = t[w,n-1]
let late = (te ge $env_lo) & (te le $env_hi)
let nl = mean(late)*m
set env_ok = 1
if nl < 10
  echo "envelope: settled window empty"
  set env_ok = 0
else
  let aset = mean(amp*late)*m/nl
  if aset < 1e-4
    echo "envelope: no output tone (settled amplitude under 0.1 mV)"
    set env_ok = 0
  else
    let lo = aset*10^(-1/20)
    let hi = aset*10^(1/20)
    let outside = ((amp lt lo) | (amp gt hi)) & (te gt 20e-9)
    let k = vecmax(vector(m)*outside)
    let t_wake_ns = (te[k] - 20e-9)*1e9
  end
end
