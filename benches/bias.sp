* bias bench: kt_bias alone
* include the bias generator's cell
.include ../cells/kt_bias.spice
* supply and enable it
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* feed the 10 uA reference from an outside supply of its own
VRS vrs 0 {vdd}
IREF vrs iref 10u
* hold lp and hl low (normal mode)
VLP lp 0 0
VHL hl 0 0
* place the bias generator
XB vdd 0 en iref nb1 nb2 nl ncas vg nbuf lp hl eng kt_bias
* load nb1 with a replica of the stage-1 tail, its drain held at 0.28 V
VD dt 0 0.28
XMT dt nb1 0 0 sky130_fd_pr__nfet_01v8 l=0.25 w=260 nf=26 ad=39 as=39 pd=143 ps=143
* load nb2 with the same replica
VD2 dt2 0 0.28
XMT2 dt2 nb2 0 0 sky130_fd_pr__nfet_01v8 l=0.25 w=260 nf=26 ad=39 as=39 pd=143 ps=143
* start the control script on one thread
.control
set num_threads=1
* solve the operating point; a failed one leaves the old plot current
set b_before = "$curplot"
op
strcmp b_same "$curplot" "$b_before"
if $b_same = 0
  echo "bias: operating point failed (no fresh plot); no figures"
  quit 1
end
* check that the point is the enabled one: nb1 and nb2 between a threshold's worth and vdd
let vnb1 = v(nb1)
let vnb2 = v(nb2)
if vnb1 < 0.3 | vnb1 > 1.2 | vnb2 < 0.3 | vnb2 > 1.2
  echo "bias: nb1 at $&vnb1 V, nb2 at $&vnb2 V is no enabled operating point; no figures"
  quit 1
end
* print the replicas' currents and their match, the supply current and the lines
let itail = -i(vd)*1e3
let itail2 = -i(vd2)*1e3
let match = (itail2/itail - 1)*100
let idd = -i(vdd)*1e6
echo "itail_ma = $&itail"
echo "itail2_ma = $&itail2"
echo "match_pct = $&match"
echo "idd_ua = $&idd"
echo "nb1_v = $&vnb1"
echo "nb2_v = $&vnb2"
echo "vg_v = $&v(vg)"
echo "ncas_v = $&v(ncas)"
.endc
.end
