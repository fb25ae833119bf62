# kt_buffer layout: output followers, sinks, drain switch and its capacitor
if {[catch {
source layout/kt_lib.tcl

# Run it from the project's root (make layout). It writes build/gds/kt_buffer.gds (never
# committed) and prints each budget and density figure, the bounding box and the ports.
#
# Floorplan (x = 0 is the axis; the tn-side devices are the mirror images of the tp side's),
# bottom to top:
#   vss strip, then vdd strip (metal4, the block's width; a gap for the en and nbuf stubs,
#     bridged on metal3)
#   nbuf line (metal2) across the block to both sinks' gates
#   XSW on the axis, its sources down onto the vdd strip; the enable inverter (XIP below
#     XIN) left of it; sinks XK1 (left) / XK2 (right), their sources down onto the vss strip
#   followers XF1 / XF2 above their sinks; XCDD on the axis above XSW, its top plate (dd)
#     under a metal5 plate that reaches XSW's drains and both followers' drains
# Ports: inp, inn (metal5) and outp, outn (metal4, outside them) on the top edge; en, nbuf
# (metal4) on the bottom edge; vss, vdd strips along the bottom edge.

# ================================================================ run
drc off
units internal
snap internal
set CELL kt_buffer
load $CELL
set S cells/$CELL.spice
spread $S

# ---- Check the cell: the devices this script draws, on the nets it wires
set DRAWN {xip xin xsw xcdd xf1 xf2 xk1 xk2}
foreach d $SP($S) { if {[lsearch $DRAWN $d] < 0} { error "layout: $S holds $d, which this script does not draw" } }
foreach {d nets model} {
  xip {enb en vdd vdd} sky130_fd_pr__pfet_01v8   xin {enb en vss vss} sky130_fd_pr__nfet_01v8
  xsw {dd enb vdd vdd} sky130_fd_pr__pfet_01v8   xcdd {dd vss} sky130_fd_pr__cap_mim_m3_1
  xf1 {dd inp outp vss} sky130_fd_pr__nfet_01v8  xf2 {dd inn outn vss} sky130_fd_pr__nfet_01v8
  xk1 {outp nbuf vss vss} sky130_fd_pr__nfet_01v8 xk2 {outn nbuf vss vss} sky130_fd_pr__nfet_01v8
} {
  if {![info exists SP($S,$d)]} { error "layout: no $d in $S" }
  if {[spnets $S $d] ne $nets || [spmodel $S $d] ne $model} { error "layout: $d in $S is not $model on $nets; redraw its section" }
}
# ---- Read the sizes: followers, sinks (each pair alike), switch, capacitor, inverter
proc same {a b keys} {
  global S
  foreach k $keys { if {abs([spval $S $a $k] - [spval $S $b $k]) > 1e-6} { error "layout: $a and $b differ in $k" } }
}
same xf1 xf2 {w l nf}
same xk1 xk2 {w l nf}
foreach {v d} {F xf1 K xk1 W xsw} {
  set ${v}(nf) [spval $S $d nf]; set ${v}(l) [spval $S $d l]
  set ${v}(wf) [expr {[spval $S $d w]/double([set ${v}(nf)])}]
}
if {$W(nf) % 2} { error "layout: XSW needs an even finger count (sources at both ends)" }
set Wc [spval $S xcdd w]
expect $S xcdd l $Wc
expect $S xip nf 1
expect $S xin nf 1
set IPW [spval $S xip w]; set IPL [spval $S xip l]
set INW [spval $S xin w]; set INL [spval $S xin l]
puts "layout: $CELL: followers $F(nf) x $F(wf) um, L $F(l); sinks $K(nf) x $K(wf) um, L $K(l); switch $W(nf) x $W(wf) um, L $W(l); capacitor $Wc um"

# Size the straps and vias for these currents, with no duty-cycle credit: the buffer bench's
# operating point draws 0.90 mA at ff_hot and 0.93 mA at ff_cold (schematic); 1.2 mA through
# XSW and the dd node, 0.6 mA a side through each follower (0.55 mA in its sink plus the
# load's share).
set IBUF 1.2
set ISIDE 0.6

# ================================================================ heights
set WS 3.0                                    ;# supply strips: 3 um (the lead's core asks 2 or more)
set yss1 $WS; set ydd0 [expr {$WS+0.5}]; set ydd1 [expr {2*$WS+0.5}]
set ynb [expr {$ydd1+1.0}]                    ;# the nbuf line (metal2, 0.5 wide)
# Generate the devices apart, below the block, first: their ring sizes set the heights
# (each at a place of its own: Magic drops an instance moved onto an identical one)
mos xsw pfet_01v8 $W(wf) $W(l) $W(nf) 0 -100 guard 1 viagb 100
mos xk1 nfet_01v8 $K(wf) $K(l) $K(nf) 20 -100 guard 1 viagr 100
mos xk2 nfet_01v8 $K(wf) $K(l) $K(nf) 40 -100 guard 1 viagr 100
mos xf1 nfet_01v8 $F(wf) $F(l) $F(nf) 60 -100 guard 1 viagr 100
mos xf2 nfet_01v8 $F(wf) $F(l) $F(nf) 80 -100 guard 1 viagr 100
mos xip pfet_01v8 $IPW $IPL 1 100 -100 guard 1 viagl 100
mos xin nfet_01v8 $INW $INL 1 120 -100 guard 1 viagl 100
# Move an instance to (cx, cy) and record it
proc moveto {inst cx cy} { global G; placec $inst $cx $cy; set G($inst,cx) $cx; set G($inst,cy) $cy }
set hw [expr {$W(wf)/2.0}]; set hf [expr {$F(wf)/2.0}]; set hk [expr {$K(wf)/2.0}]
# Place XSW so that its source band reaches down over its ring's lower side, 0.3 um above
# the nbuf line
set Ysw [expr {$ynb + 0.25 + 0.3 + 0.2 + $G(xsw,gy)}]
# Stack the sinks just above the nbuf line, the followers above them (rings 1.2 um apart: a metal1 link
# between the gate bars joins the rings)
set Yk [expr {$ynb + 0.5 + $G(xk1,gy)}]
set Yf [expr {$Yk + $G(xk1,gy) + 1.2 + $G(xf1,gy)}]
# Split the capacitor into NC x NC units (the generator's MIM is 30 um a side at most), metal3 1 um apart
# (as the stages' units), the bottom plates 1.5 um above XSW's ring
set NC [expr {int(ceil($Wc/30.0))}]
set Wu [expr {$Wc/double($NC)}]
set hxu [expr {($Wu+1.86)/2.0}]; set hyu [expr {$Wu/2.0+0.2}]
set pcu [expr {2*$hxu + 1.0}]; set pcv [expr {2*$hyu + 1.0}]
set ycu0 [expr {$Ysw + $G(xsw,gy) + 1.5 + $hyu}]
set hxm [expr {($NC-1)/2.0*$pcu + $hxu}]
# Keep the followers and sinks' dd / outp metal3 (about 1.1 um each side of the centre) 1.34 um
# off the capacitor's bottom plates (the MIM rules' clearance)
set Xs [expr {$hxm + 1.34 + 1.2}]

# ================================================================ supply strips
# Pass the en and nbuf stubs through a gap in both strips, left of the inverter column;
# bridging the strips' halves under the gap on metal3
set Xi 8.0                                    ;# the inverter column, |x|
set xen [expr {-$Xi-2.0}]; set xnb [expr {$xen+1.4}]
set g1 [expr {$xen-0.6}]; set g2 [expr {$xnb+0.6}]
# (the block's half width is set below from the port stubs; the strips are drawn last)

# ================================================================ XSW (drain switch), on the axis
moveto xsw 0 $Ysw
set xl [expr {[sx xsw 0]-0.13}]; set xr [expr {[sx xsw $W(nf)]+0.13}]
# Contact the strips: sources (even) via1 over the lower half, drains (odd) over the upper half
for {set i 0} {$i <= $W(nf)} {incr i} {
  if {$i % 2 == 0} { sv1 xsw $i [expr {$Ysw-$hw+0.5}] [expr {$Ysw-0.6}] } else { sv1 xsw $i [expr {$Ysw+0.6}] [expr {$Ysw+$hw-0.5}] }
}
# Run the source band (metal2) down over the ring's lower side (vdd: the nwell tie), via1 on it
set yrb [expr {$Ysw-$G(xsw,gy)}]
pt m2 [expr {-$G(xsw,gx)}] [expr {$yrb-0.2}] [expr {$G(xsw,gx)}] [expr {$Ysw-0.5}]
foreach x [list [expr {-$G(xsw,gx)+0.6}] 0 [expr {$G(xsw,gx)-0.6}]] {
  pt m1 [expr {$x-0.31}] [expr {$yrb-0.13}] [expr {$x+0.31}] [expr {$yrb+0.13}]
  pt via1 [expr {$x-0.25}] [expr {$yrb-0.13}] [expr {$x+0.25}] [expr {$yrb+0.13}]
}
# Take the sources onto a metal3 plate down to the vdd strip
set xvp [expr {$G(xsw,gx)+0.1}]
pt m3 -$xvp $ydd0 $xvp [expr {$Ysw-0.5}]
set nws2 [varr via2 [expr {$xl+0.1}] [expr {$Ysw-$hw+0.45}] [expr {$xr-0.1}] [expr {$Ysw-0.55}]]
set nws3 [varr via3 [expr {-$xvp+0.1}] [expr {$ydd0+0.1}] [expr {$xvp-0.1}] [expr {$ydd1-0.1}]]
# Take the drains (dd) up through a drain band and via2, via3, via4 arrays to the dd plate
pt m2 $xl [expr {$Ysw+0.5}] $xr [expr {$Ysw+$hw-0.4}]
pt m3 $xl [expr {$Ysw+0.5}] $xr [expr {$Ysw+$hw-0.4}]
pt m4 $xl [expr {$Ysw+0.5}] $xr [expr {$Ysw+$hw-0.4}]
set nwd2 [varr via2 [expr {$xl+0.1}] [expr {$Ysw+0.55}] [expr {$xr-0.1}] [expr {$Ysw+$hw-0.45}]]
set nwd3 [varr via3 [expr {$xl+0.1}] [expr {$Ysw+0.56}] [expr {$xr-0.1}] [expr {$Ysw+$hw-0.46}]]
set nwd4 [varr via4 [expr {$xl+0.1}] [expr {$Ysw+0.5}] [expr {$xr-0.1}] [expr {$Ysw+$hw-0.4}]]
# Join the gate (enb): a bar over the top pads out to a connector left of the ring; grow the
# lower pads to the minimum metal1 area
set xsg [expr {-$G(xsw,gx)-0.8}]
set top {}; for {set j 0} {$j < $W(nf)} {incr j} { lappend top $j }
set ysg [gbar xsw 1 $top [expr {$xsg-0.2}] [expr {[fx xsw [expr {$W(nf)-1}]]+$G(xsw,padh)}]]
foreach j $top {
  set x [fx xsw $j]
  pt m1 [expr {$x-$G(xsw,padh)}] [expr {$Ysw-$hw-0.52}] [expr {$x+$G(xsw,padh)}] [expr {$Ysw-$hw-0.16}]
}

# ================================================================ enable inverter (XIP below XIN)
set Yip [expr {$ynb + 0.25 + 1.0 + $G(xip,gy)}]
set Yin [expr {$Yip + $G(xip,gy) + 2.2 + $G(xin,gy)}]
moveto xip -$Xi $Yip
moveto xin -$Xi $Yin
set yg [expr {($Yip + $G(xip,gy) + $Yin - $G(xin,gy))/2.0}]   ;# the en joint, between them
foreach d {xip xin} {
  set cy $G($d,cy); set x0 [sx $d 0]; set x1 [sx $d 1]; set h [expr {$G($d,w)/2.0}]
  # Bridge the source strip to the ring's left side (the device's supply)
  pt m1 [expr {-$Xi-$G($d,gx)}] [expr {$cy-0.115}] $x0 [expr {$cy+0.115}]
  ringv1 [expr {-$Xi-$G($d,gx)}] $cy
  # Contact the drain strip with via1 along it
  pt m1 [expr {$x1-0.13}] [expr {$cy-$h+0.04}] [expr {$x1+0.13}] [expr {$cy+$h-0.04}]
  pt via1 [expr {$x1-0.13}] [expr {$cy-max($h-0.1, 0.13)}] [expr {$x1+0.13}] [expr {$cy+max($h-0.1, 0.13)}]
}
# Join XIP's top gate pad and XIN's lower one on metal1, out to the en stack
set ph $G(xip,padh)
pt m1 [expr {-$Xi-$ph}] [expr {[ytop xip]+0.16}] [expr {-$Xi+$ph}] [expr {[ybot xin]-0.16}]
# Grow the other two pads to the minimum metal1 area
pt m1 [expr {-$Xi-$ph}] [expr {[ybot xip]-0.52}] [expr {-$Xi+$ph}] [expr {[ybot xip]-0.16}]
pt m1 [expr {-$Xi-$ph}] [expr {[ytop xin]+0.16}] [expr {-$Xi+$ph}] [expr {[ytop xin]+0.52}]
hw m1 $xen -$Xi $yg 0.3
stack $xen $yg 1 4
# Join the drains (enb) by a metal2 column, out to XSW's gate connector
set xdn [sx xip 1]
vw m2 $xdn [expr {$Yip-$IPW/2.0}] [expr {$Yin+$INW/2.0}] 0.4
hw m2 $xdn [expr {$xsg+0.2}] $yg 0.4
sq via1 $xsg $yg 0.3
vw m1 $xsg [expr {$yg-0.25}] [expr {$ysg+0.15}] 0.4
# Feed XIP (vdd) on metal3 from its ring to XSW's source plate
sq via2 [expr {-$Xi-$G(xip,gx)}] $Yip 0.4
pt m2 [expr {-$Xi-$G(xip,gx)-0.3}] [expr {$Yip-0.35}] [expr {-$Xi-$G(xip,gx)+0.3}] [expr {$Yip+0.35}]
hw m3 [expr {-$Xi-$G(xip,gx)-0.2}] [expr {-$xvp+0.2}] $Yip 0.4
# Feed XIN (vss) on metal2 from its ring to the capacitor's left vss leg (below)
set xleg [expr {$hxm-2.2}]                    ;# the capacitor's vss legs, |x| (metal3, 1.5 wide)
hw m2 [expr {-$xleg}] [expr {-$Xi-$G(xin,gx)+0.2}] $Yin 0.7
sq via2 -$xleg $Yin 0.4

# ================================================================ XCDD (dd decoupling), on the axis
# Draw XCDD as NC x NC equal units in parallel (the same area; the kit's generator draws a
# MIM of at most 30 um a side), their bottom-plate strips outward, mirror images.
for {set i 0} {$i < $NC} {incr i} {
  for {set j 0} {$j < $NC} {incr j} {
    set cx [expr {($i - ($NC-1)/2.0)*$pcu}]
    set cy [expr {$ycu0 + $j*$pcv}]
    mim xcdd_$i$j $Wu $cx $cy [expr {$cx < 0}]
    topv4 xcdd_$i$j
  }
}
set my1 [expr {$ycu0 - $hyu}]; set my2 [expr {$ycu0 + ($NC-1)*$pcv + $hyu}]
set mx2 [expr {($NC-1)/2.0*$pcu + $hxu}]
# Lay the dd plate (metal5) over the top plates, down to XSW's drains
set xd5 [expr {$mx2 - 1.0}]
pt m5 -$xd5 [expr {$Ysw+0.5}] $xd5 [expr {$my2-0.5}]
# Join the bottom plates (vss) with metal3 over the whole block, and two metal3 legs from it
# down to the vss strip, mirror images
pt m3 -$mx2 $my1 $mx2 $my2
set nleg 0
foreach s {-1 1} {
  set x [expr {$s*$xleg}]
  pt m3 [expr {$x-0.75}] 0.2 [expr {$x+0.75}] $my1
  set nleg [varr via3 [expr {$x-0.65}] 0.3 [expr {$x+0.65}] [expr {$yss1-0.3}]]
}

# ================================================================ followers and sinks, mirror images
# Draw the left side from XF1 / XK1's geometry and the right side with the same code through
# mx (::MS = -1), XF2 / XK2 flipped left-right: every shape is mirrored.
set xcf [expr {-$Xs-$G(xf1,gx)-0.8}]          ;# the followers' gate connector (inp), outer side
set xck [expr {-$Xs-$G(xk1,gx)-0.8}]          ;# the sinks' gate connector (nbuf), outer side
set yi [expr {$Yf + $hf - 0.4 + 1.6 + 1.05 + 0.2}]  ;# the inp stack: 1.6 um of metal5 off the dd arm
set xo [expr {$xcf - 2.0}]                    ;# the outp stub (metal4, 1 um), outside inp
moveto xk1 -$Xs $Yk
moveto xf1 -$Xs $Yf
moveto xk2 $Xs $Yk
moveto xf2 $Xs $Yf
flipx xk2 $Xs $Yk
flipx xf2 $Xs $Yf
foreach MS {1 -1} {
  # -- Contact the sink: sources (even) over the lower half, drain (odd) over the upper half
  for {set i 0} {$i <= $K(nf)} {incr i} {
    if {$i % 2 == 0} { msv1 xk1 $i [expr {$Yk-$hk+0.5}] [expr {$Yk-0.6}] } else { msv1 xk1 $i [expr {$Yk+0.6}] [expr {$Yk+$hk-0.5}] }
  }
  set kl [expr {[sx xk1 0]-0.13}]; set kr [expr {[sx xk1 $K(nf)]+0.13}]
  # Run the source band out to the ring's inner side (vss), via2 onto the vss leg (metal3)
  # down to the vss strip
  mpt m2 $kl [expr {$Yk-$hk+0.4}] [expr {-$Xs+$G(xk1,gx)+0.2}] [expr {$Yk-0.5}]
  mringv1 [expr {-$Xs+$G(xk1,gx)}] [expr {$Yk-$hk/2.0}]
  mpt m3 [expr {-$Xs-1.1}] 0.2 [expr {-$Xs+1.1}] [expr {$Yk-0.5}]
  set nks2 [mvarr via2 [expr {$kl+0.1}] [expr {$Yk-$hk+0.45}] [expr {$kr-0.1}] [expr {$Yk-0.55}]]
  set nks3 [mvarr via3 [expr {-$Xs-1.0}] 0.3 [expr {-$Xs+1.0}] [expr {$yss1-0.3}]]
  # Join the gate (nbuf): bars over the top and bottom pads, the connector down to the line
  set top {}; set bot {}
  for {set j 0} {$j < $K(nf)} {incr j} { if {[padtop xk1 $j]} {lappend top $j}; if {[padbot xk1 $j]} {lappend bot $j} }
  mgbar xk1 1 $top [expr {$xck-0.2}] [expr {[fx xk1 [lindex $top end]]+$G(xk1,padh)}]
  mgbar xk1 0 $bot [expr {$xck-0.2}] [expr {[fx xk1 [lindex $bot end]]+$G(xk1,padh)}]
  mvw m1 $xck [expr {$ynb-0.2}] [expr {$Yk+$hk+0.9}] 0.4
  msq via1 $xck $ynb 0.3
  # -- Contact the follower: outp on the even strips (lower half), dd on the odd (upper half)
  for {set i 0} {$i <= $F(nf)} {incr i} {
    if {$i % 2 == 0} { msv1 xf1 $i [expr {$Yf-$hf+0.5}] [expr {$Yf-0.6}] } else { msv1 xf1 $i [expr {$Yf+0.6}] [expr {$Yf+$hf-0.5}] }
  }
  set fl [expr {[sx xf1 0]-0.13}]; set fr [expr {[sx xf1 $F(nf)]+0.13}]
  mpt m2 $fl [expr {$Yf-$hf+0.4}] $fr [expr {$Yf-0.5}]
  mpt m2 $fl [expr {$Yf+0.5}] $fr [expr {$Yf+$hf-0.4}]
  # Join outp: the sink's drain band, a metal3 plate up to the follower's source band, out
  # to the outp stub
  mpt m2 $kl [expr {$Yk+0.5}] $kr [expr {$Yk+$hk-0.4}]
  set ya [expr {$Yk+0.5}]; set yb [expr {$Yf-0.5}]
  mpt m3 [expr {-$Xs-1.1}] $ya [expr {-$Xs+1.1}] $yb
  mpt m3 [expr {$xo-0.5}] $ya [expr {-$Xs}] [expr {$ya+2.0}]
  set nkd2 [mvarr via2 [expr {$kl+0.1}] [expr {$Yk+0.55}] [expr {$kr-0.1}] [expr {$Yk+$hk-0.45}]]
  set nfs2 [mvarr via2 [expr {$fl+0.1}] [expr {$Yf-$hf+0.45}] [expr {$fr-0.1}] [expr {$Yf-0.55}]]
  set no3 [mvarr via3 [expr {$xo-0.4}] [expr {$ya+0.1}] [expr {$xo+0.4}] [expr {$ya+1.9}]]
  # Take dd up by via2, via3 and via4 arrays over the drain band, a metal5 arm to the dd plate
  mpt m3 $fl [expr {$Yf+0.5}] $fr [expr {$Yf+$hf-0.4}]
  mpt m4 $fl [expr {$Yf+0.5}] $fr [expr {$Yf+$hf-0.4}]
  set nfd2 [mvarr via2 [expr {$fl+0.1}] [expr {$Yf+0.55}] [expr {$fr-0.1}] [expr {$Yf+$hf-0.45}]]
  set nfd3 [mvarr via3 [expr {$fl+0.1}] [expr {$Yf+0.56}] [expr {$fr-0.1}] [expr {$Yf+$hf-0.46}]]
  set nfd4 [mvarr via4 [expr {$fl+0.1}] [expr {$Yf+0.5}] [expr {$fr-0.1}] [expr {$Yf+$hf-0.4}]]
  mpt m5 $fl [expr {$Yf+0.5}] [expr {-$xd5+0.5}] [expr {$Yf+$hf-0.4}]
  # Join the gate (inp): bars over the top and bottom pads, the connector up to the inp stack
  set top {}; set bot {}
  for {set j 0} {$j < $F(nf)} {incr j} { if {[padtop xf1 $j]} {lappend top $j}; if {[padbot xf1 $j]} {lappend bot $j} }
  mgbar xf1 1 $top [expr {$xcf-0.2}] [expr {[fx xf1 [lindex $top end]]+$G(xf1,padh)}]
  mgbar xf1 0 $bot [expr {$xcf-0.2}] [expr {[fx xf1 [lindex $bot end]]+$G(xf1,padh)}]
  mvw m1 $xcf [expr {$Yf-$hf-0.9}] [expr {$yi+0.2}] 0.4
  mstack $xcf $yi 1 5
  # Tie the follower's ring (inner side) down to the sink's (a metal1 link between the gate bars)
  set yj [expr {($Yk+$G(xk1,gy) + $Yf-$G(xf1,gy))/2.0}]
  set xa [expr {-$Xs+$G(xf1,gx)}]; set xb [expr {-$Xs+$G(xk1,gx)}]
  mvw m1 $xa $yj [expr {$Yf-$G(xf1,gy)+0.3}] 0.23
  mvw m1 $xb [expr {$Yk+$G(xk1,gy)-0.3}] $yj 0.23
  mhw m1 [expr {$xb-0.115}] [expr {$xa+0.115}] $yj 0.3
}
set MS 1

# ================================================================ ports, strips, edges
set XH [expr {-$xo + 0.5 + 1.0}]              ;# the block's half width: 1 um outside the outp stubs
set YT [expr {$my2 + 1.0}]                    ;# the top edge: 1 um over the capacitor's plate
foreach s {-1 1} {
  # Run the inp / inn (metal5, 2 um) and outp / outn (metal4, 1 um) stubs up to the top edge
  vw m5 [expr {$s*-$xcf}] $yi $YT 2.0
  vw m4 [expr {$s*-$xo}] [expr {$Yk+0.5}] $YT 1.0
}
# Run the en and nbuf stubs from the bottom edge (metal4, 0.5 um); nbuf down to its line
vw m4 $xen 0 [expr {$yg+0.3}] 0.5
vw m4 $xnb 0 [expr {$ynb+0.3}] 0.5
stack $xnb $ynb 2 4
hw m2 [expr {$xck-0.3}] [expr {-$xck+0.3}] $ynb 0.5
# Draw the vss and vdd strips across the block, broken at the gap and bridged on metal3
foreach {y0 y1} [list 0 $yss1 $ydd0 $ydd1] {
  pt m4 -$XH $y0 $g1 $y1
  pt m4 $g2 $y0 $XH $y1
  pt m3 [expr {$g1-1.2}] [expr {$y0+0.2}] [expr {$g2+1.2}] [expr {$y1-0.2}]
  set nbr [varr via3 [expr {$g1-1.1}] [expr {$y0+0.3}] [expr {$g1-0.1}] [expr {$y1-0.3}]]
  varr via3 [expr {$g2+0.1}] [expr {$y0+0.3}] [expr {$g2+1.1}] [expr {$y1-0.3}]
}
pin vss m4 -$XH 0 [expr {-$XH+2.0}] $yss1
pin vdd m4 -$XH $ydd0 [expr {-$XH+2.0}] $ydd1
pin en m4 [expr {$xen-0.25}] 0 [expr {$xen+0.25}] 1.0
pin nbuf m4 [expr {$xnb-0.25}] 0 [expr {$xnb+0.25}] 1.0
pin inp m5 [expr {$xcf-1.0}] [expr {$YT-1.0}] [expr {$xcf+1.0}] $YT
pin inn m5 [expr {-$xcf-1.0}] [expr {$YT-1.0}] [expr {-$xcf+1.0}] $YT
pin outp m4 [expr {$xo-0.5}] [expr {$YT-1.0}] [expr {$xo+0.5}] $YT
pin outn m4 [expr {-$xo-0.5}] [expr {$YT-1.0}] [expr {-$xo+0.5}] $YT

# ================================================================ budgets and densities
# Hold each budget to 3 mV of DC drop at these currents (2.5 ohm at 1.2 mA, 5 ohm at 0.6 mA), a
# thirtieth of the 90 mV that XSW drops (its cell): the followers' Vds (about 0.7 V) and
# the sinks' do not notice the wiring. The two sides are mirror images: their paths are equal.
# -- Check XSW: strips (half a finger at most along the metal1), via1, mcon, the arrays
set nst [expr {$W(nf)/2}]
set istr [expr {$IBUF/$nst}]
set nv1w [ncuts via1 0.26 [expr {$hw-1.1}]]
set nmcw [ncut1 mcon [expr {$W(wf)-0.1}]]
jw "XSW strip" m1 0.23 [expr {$istr/2.0}]
jv "XSW strip via1" via1 $nv1w $istr
jv "XSW strip mcon" mcon $nmcw $istr
jv "XSW sources, via2" via2 $nws2 $IBUF
jv "XSW sources onto the vdd strip, via3" via3 $nws3 $IBUF
jv "XSW drains, via2" via2 $nwd2 $IBUF
jv "XSW drains, via3" via3 $nwd3 $IBUF
jv "XSW drains, via4" via4 $nwd4 $IBUF
jw "XSW source plate (metal3)" m3 [expr {2*$xvp}] $IBUF
jw "vss / vdd strip, one end" m4 $WS $IBUF
jv "a strip's bridge over the gap, via3" via3 $nbr $IBUF
set rstrw [expr {[rs m1 [expr {$hw/2.0}] 0.23]/($nst+1) + [rv via1 [expr {$nv1w*($nst+1)}]] + [rv mcon [expr {$nmcw*($nst+1)}]]}]
set Rvdd [expr {[rv via3 $nws3] + [rs m3 [expr {$Ysw-0.5-$ydd1}] [expr {2*$xvp}]] + [rv via2 $nws2] + $rstrw}]
budget "vdd strip to XSW's sources" $Rvdd 2.5
# -- Check a follower: strips, via1, mcon, the drain arrays, the dd arm
set nsf [expr {$F(nf)/2}]
set istf [expr {$ISIDE/$nsf}]
set nv1f [ncuts via1 0.26 [expr {$hf-1.1}]]
set nmcf [ncut1 mcon [expr {$F(wf)-0.1}]]
jw "follower strip" m1 0.23 [expr {$istf/2.0}]
jv "follower strip via1" via1 $nv1f $istf
jv "follower strip mcon" mcon $nmcf $istf
jv "follower drains, via2" via2 $nfd2 $ISIDE
jv "follower drains, via3" via3 $nfd3 $ISIDE
jv "follower drains, via4" via4 $nfd4 $ISIDE
jv "follower sources, via2" via2 $nfs2 $ISIDE
jw "dd arm (metal5)" m5 [expr {$hf-0.9}] $ISIDE
jw "outp plate (metal3)" m3 2.2 $ISIDE
# Sum the dd path a side: XSW's drain strips and arrays (its whole current), the dd plate from
# the axis to the follower (counted at the arm's width), the follower's arrays and strips
set rstrf [expr {[rs m1 [expr {$hf/2.0}] 0.23]/$nsf + [rv via1 [expr {$nv1f*$nsf}]] + [rv mcon [expr {$nmcf*$nsf}]]}]
set Rdd [expr {[rs m1 [expr {$hw/2.0}] 0.23]/$nst + [rv via1 [expr {$nv1w*$nst}]] + [rv mcon [expr {$nmcw*$nst}]] \
  + [rv via2 $nwd2] + [rv via3 $nwd3] + [rv via4 $nwd4] + [rs m5 $Xs [expr {$hf-0.9}]] \
  + [rv via4 $nfd4] + [rv via3 $nfd3] + [rv via2 $nfd2] + $rstrf}]
budget "dd: XSW's drains to a follower's drains" $Rdd 5.0
# -- Check a sink: its drain strip(s), sources, the vss leg onto the strip
set nsk [expr {$K(nf)/2 + 1}]
set nv1k [ncuts via1 0.26 [expr {$hk-1.1}]]
set nmck [ncut1 mcon [expr {$K(wf)-0.1}]]
set istk [expr {$ISIDE/max(1, $K(nf)/2)}]
jw "sink strip" m1 0.23 [expr {$istk/2.0}]
jv "sink strip via1" via1 $nv1k $istk
jv "sink strip mcon" mcon $nmck $istk
jv "sink drains, via2" via2 $nkd2 $ISIDE
jv "sink sources, via2" via2 $nks2 $ISIDE
jv "sink sources onto the vss strip, via3" via3 $nks3 $ISIDE
jw "sink vss leg (metal3)" m3 2.2 $ISIDE
set Rvss [expr {[rs m1 [expr {$hk/2.0}] 0.23]/$nsk + [rv via1 [expr {$nv1k*$nsk}]] + [rv mcon [expr {$nmck*$nsk}]] \
  + [rv via2 $nks2] + [rs m3 [expr {$Yk-0.5-$yss1}] 2.2] + [rv via3 $nks3]}]
budget "a sink's sources to the vss strip" $Rvss 5.0

# ================================================================ write
select top cell
set b [box values]
puts [format "layout: bounding box %.2f %.2f %.2f %.2f um (%.2f x %.2f um)" [expr {[lindex $b 0]/200.0}] [expr {[lindex $b 1]/200.0}] [expr {[lindex $b 2]/200.0}] [expr {[lindex $b 3]/200.0}] [expr {([lindex $b 2]-[lindex $b 0])/200.0}] [expr {([lindex $b 3]-[lindex $b 1])/200.0}]]
puts [format "layout: port inp  metal5 x %7.2f (2 um wide) top edge y %.2f" $xcf $YT]
puts [format "layout: port inn  metal5 x %7.2f (2 um wide) top edge" [expr {-$xcf}]]
puts [format "layout: port outp metal4 x %7.2f (1 um wide) top edge" $xo]
puts [format "layout: port outn metal4 x %7.2f (1 um wide) top edge" [expr {-$xo}]]
puts [format "layout: port en   metal4 x %7.2f (0.5 um wide) bottom edge" $xen]
puts [format "layout: port nbuf metal4 x %7.2f (0.5 um wide) bottom edge" $xnb]
puts [format "layout: port vss  metal4 strip y 0 to %.2f, x %.2f to %.2f (gap %.2f to %.2f, bridged on metal3)" $yss1 -$XH $XH $g1 $g2]
puts [format "layout: port vdd  metal4 strip y %.2f to %.2f, x %.2f to %.2f (the same gap)" $ydd0 $ydd1 -$XH $XH]
# write the GDS
writegds $CELL
} err]} {
  puts stderr "layout: FAILED: $err"
  exit 1
}
quit -noprompt
