*ng_script
* envelope and wake-up time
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
