# kt_atten layout: the input shunt and its gate driver
if {[catch {
source layout/kt_lib.tcl

# Run it from the project's root (make layout). It writes build/gds/kt_atten.gds (never
# committed) and prints the shunt's wiring budget, the bounding box and the ports.
#
# Floorplan (x = 0 is the axis), bottom to top:
#   row N: the drivers' NMOS (XI1N, XI2N) on a vss rail, tracks hl hlb hlg above it
#   row P: the drivers' PMOS (XI1P, XI2P) on a vdd rail, the same tracks
#   the shunt XSH, its fingers as two equal halves: the right half is the left half turned
#   through 180 degrees with inp and inn exchanged, so that inp and inn have as many strips
#   and the same wiring (turned): inp on the upper band of both halves and a strap
#   (metal3 and metal4) up and out to the inp line, inn on the lower band and a strap down
#   and out to the inn line. An exact mirror image about x = 0 cannot be wired: each net
#   has strips on both sides of the axis, and their paths to opposite lines would cross.
#   inp and inn lines (metal3, 3 um) from the bottom edge to the top edge at x = -27 / +27,
#   where stage 1's input pins sit on its bottom edge.
# Ports: inp, inn labelled at the lines' top ends; hl, vdd, vss metal4 stubs on the
# bottom edge, between the lines. No strap carries DC current (the pins sit at the
# source's DC and the drivers draw none): no density check applies.

# ================================================================ run
drc off
units internal
snap internal
set CELL kt_atten
load $CELL
set S cells/$CELL.spice
spread $S

# ---- Check the cell: the devices this script draws, on the nets it wires
set DRAWN {xsh xi1p xi1n xi2p xi2n}
foreach d $SP($S) { if {[lsearch $DRAWN $d] < 0} { error "layout: $S holds $d, which this script does not draw" } }
foreach {d nets model} {
  xsh {inp hlg inn vss} sky130_fd_pr__nfet_01v8
  xi1p {hlb hl vdd vdd} sky130_fd_pr__pfet_01v8  xi1n {hlb hl vss vss} sky130_fd_pr__nfet_01v8
  xi2p {hlg hlb vdd vdd} sky130_fd_pr__pfet_01v8 xi2n {hlg hlb vss vss} sky130_fd_pr__nfet_01v8
} {
  if {![info exists SP($S,$d)]} { error "layout: no $d in $S" }
  if {[spnets $S $d] ne $nets || [spmodel $S $d] ne $model} { error "layout: $d in $S is not $model on $nets; redraw its section" }
}
# ---- Read the sizes: the shunt (an even number of fingers a half), the drivers (one finger)
set SH(nf) [spval $S xsh nf]; set SH(l) [spval $S xsh l]
set SH(wf) [expr {[spval $S xsh w]/double($SH(nf))}]
if {$SH(nf) % 4} { error "layout: the shunt's $SH(nf) fingers do not make two halves of an even count" }
set nh [expr {$SH(nf)/2}]
foreach d {xi1p xi1n xi2p xi2n} {
  expect $S $d nf 1
  set DW($d) [spval $S $d w]; set DL($d) [spval $S $d l]
}
puts "layout: $CELL: shunt $SH(nf) x $SH(wf) um, L $SH(l), as two halves of $nh; drivers L $DL(xi1n)"

# ================================================================ the driver rows
# Place XI1 left of the axis and XI2 right of it in each row, their gates' input and output
# on the tracks
set yrN 2.0                                   ;# row N's rail: 2 um over the bottom edge (the stubs reach it)
set gyN 0.0; set gyP 0.0
foreach d {xi1n xi2n} { set gyN [expr {max($gyN, $DW($d)/2.0+0.785)}] }
foreach d {xi1p xi2p} { set gyP [expr {max($gyP, $DW($d)/2.0+0.83)}] }
row N [expr {$yrN + 0.9 + $gyN}] vss $gyN {hl hlb hlg}
set XD 3.0                                    ;# the drivers' |x|
rdev N xi1n nfet_01v8 $DW(xi1n) $DL(xi1n) 1 -$XD hl vss hlb
rdev N xi2n nfet_01v8 $DW(xi2n) $DL(xi2n) 1 $XD hlb vss hlg
# Stack row P, its rail 0.2 um over row N's channel of tracks
row P [expr {$R(N,top) + 0.2 + 0.9 + $gyP}] vdd $gyP {hl hlb hlg}
rdev P xi1p pfet_01v8 $DW(xi1p) $DL(xi1p) 1 -$XD hl vdd hlb
rdev P xi2p pfet_01v8 $DW(xi2p) $DL(xi2p) 1 $XD hlb vdd hlg
# Draw the tracks and rails; row N's rail reaches the shunt's vss risers at x = +-10
set XW 9.0
rowwires N -$XW $XW
rowwires P -$XW $XW
hw m2 -10.2 10.2 $R(N) 0.5
# Link the rows' tracks (metal3), right of the drivers
set x 5.5
foreach n {hl hlb hlg} {
  vw m3 $x [expr {$T(N,$n)-0.2}] [expr {$T(P,$n)+0.2}] 0.4
  sq via3 $x $T(N,$n) 0.4
  sq via3 $x $T(P,$n) 0.4
  set x [expr {$x+0.7}]
}

# ================================================================ shunt halves
# Place the left half XSHL at (-d, Ysh) and the right half XSHR, XSHL turned about (0, Ysh)
mos xshl nfet_01v8 $SH(wf) $SH(l) $nh 0 -100 guard 1 viagl 100
set d [expr {$G(xshl,gx) + 0.8}]              ;# the halves' rings 1.6 um apart: the gate connector between them
set H 4.0                                     ;# the straps' height beyond the band (metal3 and metal4)
set hs [expr {$SH(wf)/2.0}]
set Ysh [expr {$R(P,top) + 0.9 + $H + 0.5 + $hs}]
placec xshl -$d $Ysh
set G(xshl,cx) -$d; set G(xshl,cy) $Ysh
mos xshr nfet_01v8 $SH(wf) $SH(l) $nh 20 -100 guard 1 viagl 100
select cell xshr; clockwise 180; select clear
placec xshr $d $Ysh
# Draw with TURN 0 at the place given, with TURN 1 at the place turned through 180 degrees
# about (0, Ysh): every shape of the right half is drawn as the left half's, turned
set TURN 0
proc tx {x} { expr {$::TURN ? -$x : $x} }
proc ty {y} { expr {$::TURN ? 2*$::Ysh - $y : $y} }
proc tpt {layer x1 y1 x2 y2} { pt $layer [tx $x1] [ty $y1] [tx $x2] [ty $y2] }
proc tvarr {v x1 y1 x2 y2} { varr $v [tx $x1] [ty $y1] [tx $x2] [ty $y2] }
set xa [expr {[sx xshl 0]-0.13}]; set xb [expr {[sx xshl $nh]+0.13}]
set yu1 [expr {$Ysh+0.2}]; set yu2 [expr {$Ysh+$hs-0.03}]  ;# the upper band (the lower: turned), 0.4 um apart
foreach TURN {0 1} {
  # Contact the strips: even (inp on the left half) via1 over the upper half, odd the lower
  for {set i 0} {$i <= $nh} {incr i} {
    set x [sx xshl $i]
    if {$i % 2 == 0} { set y1 [expr {$Ysh+0.26}]; set y2 [expr {$Ysh+$hs-0.06}] } else { set y1 [expr {$Ysh-$hs+0.06}]; set y2 [expr {$Ysh-0.26}] }
    tpt m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    tpt via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
  }
  # Lay bands (metal2) over both halves of the strips, via2 arrays up to the straps
  tpt m2 $xa $yu1 $xb $yu2
  tpt m2 $xa [expr {2*$Ysh-$yu2}] $xb [expr {2*$Ysh-$yu1}]
  set NB2 [tvarr via2 [expr {$xa+0.1}] [expr {$yu1+0.05}] [expr {$xb-0.1}] [expr {$yu2-0.05}]]
  tvarr via2 [expr {$xa+0.1}] [expr {2*$Ysh-$yu2+0.05}] [expr {$xb-0.1}] [expr {2*$Ysh-$yu1-0.05}]
  # Join the gate pads: bars over the top and bottom pads, each out to the axis
  set top {}; set bot {}
  for {set j 0} {$j < $nh} {incr j} { if {[padtop xshl $j]} {lappend top $j}; if {[padbot xshl $j]} {lappend bot $j} }
  set h $G(xshl,padh)
  foreach side {1 0} fs [list $top $bot] {
    set y0 [expr {$side ? [ytop xshl] : [ybot xshl]}]; set s [expr {$side ? 1 : -1}]
    tpt m1 [expr {[fx xshl [lindex $fs 0]]-$h}] [expr {$y0+$s*0.6}] 0.2 [expr {$y0+$s*0.9}]
    foreach j $fs { set x [fx xshl $j]; tpt m1 [expr {$x-$h}] [expr {$y0+$s*0.16}] [expr {$x+$h}] [expr {$y0+$s*0.9}] }
  }
}
set TURN 0
# Join the bars by a connector on the axis (metal1), and take it down to the hlg stack
set ygt [expr {[ytop xshl]+0.9}]; set ygb [expr {[ybot xshl]-0.9}]
set yhs [expr {$Ysh - $hs - 0.5 - $H - 0.75}] ;# the hlg stack: 0.48 um under the inn strap (wide metal)
vw m1 0 [expr {$yhs-0.2}] $ygt 0.4
stack 0 $yhs 1 4
vw m4 0 $T(P,hlg) $yhs 0.54
# Tie the rings (vss): each half's outer side (the left half's left, the right half's right) to a
# metal2 riser at x = -10 / +10 down to row N's rail (under the straps)
foreach s {-1 1} {
  set xr [expr {$s*($d+$G(xshl,gx))}]
  ringv1 $xr $Ysh
  hw m2 [expr {$xr-$s*0.2}] [expr {$s*10.2}] $Ysh 0.62
  vw m2 [expr {$s*10.0}] $R(N) [expr {$Ysh+0.31}] 0.4
}

# ================================================================ straps, lines
set XL 27.0                                   ;# the lines' x: stage 1's input pins
set WL 3.0                                    ;# the lines' width (the lead asks 3 um or more)
set XH [expr {$XL + $WL/2.0 + 1.5}]           ;# the block's half width
set YT [expr {$Ysh + $hs + 0.5 + $H + 1.0}]   ;# the top edge: 1 um over the inp strap
# Strap inp: the upper bands of both halves (0.5 um from the inn strap: the wide-metal
# spacing), up by H and out to the inp line (metal3 and metal4, via3 all over); strap inn,
# its turn: down and out to the inn line
set ys1 [expr {$yu1+0.05}]; set ys2 [expr {$Ysh+$hs+0.5+$H}]
set xs2 [expr {-$xa}]                          ;# the right half's far end
foreach TURN {0 1} {
  tpt m3 [expr {-$XL}] $ys1 $xs2 $ys2
  tpt m4 [expr {-$XL}] $ys1 $xs2 $ys2
  set NS3 [tvarr via3 [expr {-$XL+$WL/2.0+0.1}] [expr {$ys1+0.1}] [expr {$xs2-0.1}] [expr {$ys2-0.1}]]
}
set TURN 0
foreach s {-1 1} { vw m3 [expr {$s*$XL}] 0 $YT $WL }

# ================================================================ supplies and ports
# Bring hl up from a bottom-edge stub on a metal3 riser to its track; vss from a stub onto
# row N's rail; vdd from a stub on a metal3 riser to row P's rail
set xhl -6.0; set xss -1.0; set xdd 8.0
vw m4 $xhl 0 1.0 0.5
vw m3 $xhl 0.5 [expr {$T(N,hl)+0.2}] 0.4
sq via3 $xhl 0.75 0.4
sq via3 $xhl $T(N,hl) 0.4
vw m4 $xss 0 $R(N) 0.54
stack $xss $R(N) 2 4
vw m4 $xdd 0 1.0 0.5
vw m3 $xdd 0.5 [expr {$R(P)+0.2}] 0.4
sq via3 $xdd 0.75 0.4
sq via2 $xdd $R(P) 0.4
hw m2 $XW [expr {$xdd+0.25}] $R(P) 0.5
pin inp m3 [expr {-$XL-$WL/2.0}] [expr {$YT-1.0}] [expr {-$XL+$WL/2.0}] $YT
pin inn m3 [expr {$XL-$WL/2.0}] [expr {$YT-1.0}] [expr {$XL+$WL/2.0}] $YT
pin hl m4 [expr {$xhl-0.25}] 0 [expr {$xhl+0.25}] 0.5
pin vss m4 [expr {$xss-0.27}] 0 [expr {$xss+0.27}] 0.5
pin vdd m4 [expr {$xdd-0.25}] 0 [expr {$xdd+0.25}] 0.5

# ================================================================ budget
# Sum the shunt's metal, inp line to inn line besides the channel: per net, the strap from
# its line to the halves (metal3 and metal4 in parallel, counted to the bands' middle, H +
# the band high), via3, the bands' via2, the bands along half their length, each strip's
# via1 and mcon, the strips along half the contacted half. Budget 1 ohm: the chain's row
# asks 15 dB at the pins (input_step_hl), 21.6 ohm across them against the 100 ohm source;
# at ss_hot the channel is 11.2 ohm (its cell) and the strips' contacts (licon and local
# interconnect, which Magic's extraction adds and this sum leaves out) about 3.8 ohm at
# 96 um: the metal may take 1 ohm of the 6.6 ohm left.
set hb [expr {$yu2-$yu1}]
set nsi [expr {$nh/2 + 1}]                    ;# inp's strips on the left half (inn's on the right)
set nso [expr {$nh/2}]
set nv1 [ncuts via1 0.26 [expr {$hs-0.32}]]
set nmc [ncut1 mcon [expr {$SH(wf)-0.1}]]
set lst [expr {$XL - $WL/2.0 + $d}]           ;# from the line to the left half's centre
set rstrap [par [rs m3 $lst [expr {$ys2-$ys1}]] [rs m4 $lst [expr {$ys2-$ys1}]]]
set rband [par [rs m2 [expr {($xb-$xa)/2.0}] $hb] [rs m3 [expr {($xb-$xa)/2.0}] $hb]]
set rstrips [expr {[rv via1 [expr {$nv1*($nsi+$nso)}]] + [rv mcon [expr {$nmc*($nsi+$nso)}]] + [rs m1 [expr {$hs/2.0}] 0.23]/($nsi+$nso)}]
set rnet [expr {$rstrap + [rv via3 $NS3] + [rv via2 [expr {2*$NB2}]] + $rband/2.0 + $rstrips}]
puts [format "layout: shunt wiring a net: strap %.3f, via3 %.3f (%d), via2 %.3f (%d), bands %.3f, strips %.3f ohm" $rstrap [rv via3 $NS3] $NS3 [rv via2 [expr {2*$NB2}]] [expr {2*$NB2}] [expr {$rband/2.0}] $rstrips]
budget "the shunt's wiring, inp line to inn line" [expr {2*$rnet}] 1.0

# ================================================================ write
select top cell
set b [box values]
puts [format "layout: bounding box %.2f %.2f %.2f %.2f um (%.2f x %.2f um)" [expr {[lindex $b 0]/200.0}] [expr {[lindex $b 1]/200.0}] [expr {[lindex $b 2]/200.0}] [expr {[lindex $b 3]/200.0}] [expr {([lindex $b 2]-[lindex $b 0])/200.0}] [expr {([lindex $b 3]-[lindex $b 1])/200.0}]]
puts [format "layout: port inp metal3 line x %.2f (%.1f um wide), bottom edge to top edge y %.2f; labelled at the top" -$XL $WL $YT]
puts [format "layout: port inn metal3 line x %.2f (%.1f um wide), the same" $XL $WL]
puts [format "layout: port hl  metal4 x %.2f (0.5 um wide) bottom edge" $xhl]
puts [format "layout: port vss metal4 x %.2f (0.54 um wide) bottom edge" $xss]
puts [format "layout: port vdd metal4 x %.2f (0.5 um wide) bottom edge" $xdd]
# write the GDS
writegds $CELL
} err]} {
  puts stderr "layout: FAILED: $err"
  exit 1
}
quit -noprompt
