* kt_core loop bench
* include the chain in its fixture
.include fixture.inc
* inject a differential current at the outputs for the reverse run (zero until then)
IOP 0 outp dc 0 ac 0
ION 0 outn dc 0 ac 0
* start the control script on one thread
.control
set num_threads=1
* run the trim search, as the ac bench does
source benches/tune.ctl
* run the forward AC at the chosen codes and iq, 860-940 MHz on a 1 MHz grid
set lp_before = "$curplot"
ac lin 81 860e6 940e6
strcmp lp_same "$curplot" "$lp_before"
if $lp_same = 0
  echo "loop: forward AC run failed (no fresh plot); no figures"
  quit 1
end
let fwd = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
set lp_fwd = "$curplot"
* run the reverse AC: the source off, 1 mA differential into the outputs, the input pins
* still terminated in the source's 100 ohm
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @iop[acmag] = 0.5m
alter @ion[acmag] = -0.5m
ac lin 81 860e6 940e6
strcmp lp_same "$curplot" "$lp_fwd"
if $lp_same = 0
  echo "loop: reverse AC run failed (no fresh plot); no figures"
  quit 1
end
let rev = mag(v(inp)-v(inn))/mag(v(outp)-v(outn))
* take the loop through the core's own coupling and the stages' reverse paths: the forward
* voltage gain from the pins times the reverse gain back to them, its largest in the band
let lg = db({$lp_fwd}.fwd) + db(rev)
let loop_db = vecmax(lg)
* print the loop's largest gain and both gains at 900 MHz (point 40)
let f = real(frequency)
let fwd_db = db({$lp_fwd}.fwd[40])
let rev_db = db(rev[40])
echo "loop_db = $&loop_db"
echo "fwd_900_db = $&fwd_db"
echo "rev_900_db = $&rev_db"
.endc
.end
