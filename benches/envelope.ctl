*ng_script
* envelope and wake-up time
* demodulate vd at 900 MHz: running integrals of its I and Q parts
let t = time
let n = length(t)
let w = $env_w
let si = integ(vd*cos(2*pi*900e6*t))
let sq = integ(vd*sin(2*pi*900e6*t))
* average them over a sliding window of env_w points (10 ns) into the envelope
let m = n - w
let ai = (si[w,n-1] - si[0,m-1])/10e-9
let aq = (sq[w,n-1] - sq[0,m-1])/10e-9
let amp = 2*sqrt(ai*ai + aq*aq)
* average the envelope over the settled window; fail on an empty window or no tone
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
    * find the last time outside 1 dB of the settled value after the edge at 20 ns
    let lo = aset*10^(-1/20)
    let hi = aset*10^(1/20)
    let outside = ((amp lt lo) | (amp gt hi)) & (te gt 20e-9)
    let k = vecmax(vector(m)*outside)
    let t_wake_ns = (te[k] - 20e-9)*1e9
  end
end
