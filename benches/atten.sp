* atten bench: kt_atten alone
* include the attenuator's cell
.include ../cells/kt_atten.spice
* supply it and hold hl high (the shunt on)
VDD vdd 0 {vdd}
VHL hl 0 {vdd}
* drive the pins from the 100 ohm source: 1 V of differential AC open-circuit, 0 V DC
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac -0.5
RSP sp inp 50 noisy=0
RSN sn inn 50 noisy=0
* place the attenuator across the pins
XA vdd 0 hl inp inn kt_atten
* start the control script on one thread
.control
set num_threads=1
* sweep three points around 900 MHz and take the middle one
set at_before = "$curplot"
ac lin 3 899e6 901e6
strcmp at_same "$curplot" "$at_before"
if $at_same = 0
  echo "atten: AC run failed (no fresh plot); no figures"
  quit 1
end
* check that the sweep's middle point is 900 MHz
let f = real(frequency)
let f9 = f[1]
if f9 < 899.9e6 | f9 > 900.1e6
  echo "atten: point 1 of the sweep is not 900 MHz; no figures"
  quit 1
end
* check the pins' voltage: a step between 0 and 60 dB (the shunt on, not shorted)
let vp = mag(v(inp)-v(inn))
let step_db = -db(vp[1])
if step_db < 0 | step_db > 60
  echo "atten: step $&step_db dB is outside 0 to 60 dB; no figures"
  quit 1
end
* find the resistance across the pins from the divider: vp = r / (100 + r)
let ron_ohm = 100*vp[1]/(1-vp[1])
* print the figures
echo "step_db = $&step_db"
echo "ron_ohm = $&ron_ohm"
.endc
.end
