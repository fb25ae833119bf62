# kt_stage layout: stage 1 or stage 2 of kowtune
# draw the stage named by KT_STAGE; any error stops the script with a message
if {[catch {
source layout/kt_lib.tcl

# ================================================================ run
drc off
units internal
snap internal
if {![info exists ::env(KT_STAGE)] || [lsearch {1 2} $::env(KT_STAGE)] < 0} {
  error "layout: set KT_STAGE to 1 or 2 (the stage to draw)"
}
set stage $::env(KT_STAGE)
set CELL kt_stage$stage
load $CELL
set S cells/$CELL.spice
set NG(file) cells/kt_neggm.spice
spread $S
if {![info exists SP($S,xng)]} { error "layout: no XNG (kt_neggm) instance in $S" }
set NG(insts) [spread $NG(file) [dict create nm [spval $S xng nm]]]

# Operating currents at ff_hot that the straps and vias are sized for, with no duty-cycle
# credit: the stage tails at the schematic's operating point (ff, 1.98 V, 85 C, iq at
# IQ_MAX: 6.63 mA in stage 1, 3.60 mA in stage 2) plus 5 %; the neg-gm tail at its limit
# (182 uA at most over the corners: kt_stage1, kt_stage2) rounded up.
set ITAIL [dict get {1 7.0 2 3.8} $stage]
set INEG 0.2
set ISIDE [expr {$ITAIL/2.0 + $INEG/2.0}]
# The gate path's budget a side (architecture, "Beyond the specification"): 5 ohm against
# stage 1's 50 ohm a side of source, where it costs about 0.4 dB of noise figure. Stage 2's
# source is tank 1 (841 ohm a side at its pole): the same tenth of it is 84 ohm.
set RGBUD [dict get {1 5.0 2 84.0} $stage]

# ---- the devices drawn, read from the cell: sizes, and the forms this script draws
proc same {inst1 inst2 keys} {
  global S
  foreach k $keys {
    if {abs([spval $S $inst1 $k] - [spval $S $inst2 $k]) > 1e-6} { error "layout: $inst1 and $inst2 differ in $k" }
  }
}
# input pair: L = 0.15, nf even; rows of at most 80 fingers a device
same xm1 xm2 {w l nf}
expect $S xm1 l 0.15
set P(nf) [spval $S xm1 nf]; set P(w) [spval $S xm1 w]
set P(wf) [expr {$P(w)/double($P(nf))}]
set P(rows) [expr {int(ceil($P(nf)/80.0))}]
if {$P(nf) % $P(rows) != 0} { error "layout: the pair's $P(nf) fingers do not fill $P(rows) rows" }
set P(units) [expr {$P(nf)/$P(rows)}]   ;# two-finger units a row, both devices
# cascodes, tail
same xm3 xm4 {w l nf}
expect $S xm3 l 0.15
set C(nf) [spval $S xm3 nf]; set C(wf) [expr {[spval $S xm3 w]/double($C(nf))}]
set T5(nf) [spval $S xm5 nf]; set T5(l) [spval $S xm5 l]; set T5(wf) [expr {[spval $S xm5 w]/double($T5(nf))}]
foreach v {C(nf) T5(nf)} { if {[set $v] % 2} { error "layout: $v must be even (sources on both ends)" } }
# coupling caps: four equal square units a side
set Wc [spval $S xccp1 w]
foreach c {xccp1 xccp2 xccp3 xccp4 xccn1 xccn2 xccn3 xccn4} { expect $S $c w $Wc l $Wc }
# gate bias: one or more series segments of high-po at w = 0.69, a side
set RG(segs) {}
foreach n $SP($S) { if {[regexp {^xrgp[0-9]*$} $n]} { lappend RG(segs) $n } }
set RG(segs) [lsort $RG(segs)]
set RG(n) [llength $RG(segs)]
if {$RG(n) < 1 || $RG(n) > 2} { error "layout: the gate bias must be one or two segments a side" }
set RG(l) [spval $S [lindex $RG(segs) 0] l]
foreach side {p n} {
  foreach sg $RG(segs) {
    set sg [string map [list xrgp xrg$side] $sg]
    expect $S $sg w 0.69 l $RG(l)
  }
}
# terminal bias: six segments of w = 0.35, l = 16.695 a resistor
foreach k {0 1 2} { foreach s {a b} { foreach i {a b c d e f} { expect $S xr$s$k$i w 0.35 l 16.695 } } }
# stage 2: the cascode gates' local RC
set NCL [info exists SP($S,xrncl)]
if {$NCL} {
  expect $S xrncl w 0.69
  set NCLc(l) [spval $S xrncl l]
  # its capacitor as two equal halves, one a side
  set NCLc(w) [spval $S xcncl1 w]
  expect $S xcncl1 l $NCLc(w)
  expect $S xcncl2 w $NCLc(w) l $NCLc(w)
}
puts "layout: $CELL: pair $P(rows) row(s) of $P(units) units, fingers $P(wf) um; cascodes $C(nf) x $C(wf) um; tail $T5(nf) x $T5(wf) um; coupling units $Wc um; gate bias $RG(n) x l=$RG(l)"

# ================================================================ core
set XH 54.0                                  ;# the edge lines (ports) at x = +-54
set hp [expr {$P(wf)/2.0}]
set ht [expr {$T5(wf)/2.0}]
set hc [expr {$C(wf)/2.0}]
set Ycc [expr {2*$Wc + 1.8}]                 ;# top of the coupling caps
set yb1 [expr {$Ycc + 1.6}]; set yb2 [expr {$yb1 + 4.0}]   ;# the vss band (1.4 um off the MIMs)
set Yt [expr {$yb2 + $ht + 1.5}]             ;# tail centre
set Yrow(0) [expr {$Yt + $ht + $hp + 4.4}]   ;# pair rows (the outer gate strap 1 um clear of the tail's gate bar)
for {set r 1} {$r < $P(rows)} {incr r} { set Yrow($r) [expr {$Yrow([expr {$r-1}]) + 2*$hp + 6.0}] }
set rlast [expr {$P(rows)-1}]
set Yrlo [expr {$Yrow(0) - $hp - 2.85}]; set Yrhi [expr {$Yrow($rlast) + $hp + 2.85}]
set Yc [expr {$Yrhi + 1.55 + $hc}]           ;# cascodes (their gate bar 1 um clear of the outer gate strap)
set Ybk [expr {$Yc + $hc + 3.0}]             ;# bottom of the bank
set dY [expr {$Ybk - 84.0}]                  ;# the bank and what stands above it, from y = 84 + dY

# ---- input coupling caps XCCP (left, under the tp half) and XCCN (right, mirrored):
# each 4 parallel MIM units in a 2 x 2 block, bottom plates (inp / inn, metal3) joined
# across the block, top plates (gp / gn) joined by a metal5 plate.
set pcx [expr {$Wc + 2.86}]                  ;# unit pitch, x (metal3 1 um apart)
set pcy [expr {$Wc + 1.4}]                   ;# unit pitch, y
set xc0 [expr {2.5 + ($Wc+1.86)/2.0}]        ;# inner column centre, |x|
set yc0 [expr {$Wc/2.0 + 0.2}]
set ncc 0
foreach side {p n} s {-1 1} {
  set k 0
  foreach cxo [list $xc0 [expr {$xc0+$pcx}]] {
    foreach cyo [list $yc0 [expr {$yc0+$pcy}]] {
      incr k
      set u xcc${side}$k
      mim $u $Wc [expr {$s*$cxo}] $cyo [expr {$s > 0}]
      topv4 $u
      lassign $G($u,top) x1 y1 x2 y2
      set ncc [ncuts via4 [expr {$x2-$x1-0.6}] [expr {$y2-$y1-0.6}]]
    }
  }
  set x1 [expr {$s*($xc0-($Wc+1.86)/2.0)}]; set x2 [expr {$s*($xc0+$pcx+($Wc+1.86)/2.0)}]
  pt m3 $x1 0 $x2 $Ycc
  pt m5 [expr {$s*($xc0-$Wc/2.0)}] 0.0 [expr {$s*($xc0+$pcx+$Wc/2.0)}] $Ycc
}

# ---- vss band: metal3 and metal4, 4 um, across the cell, joined by a via3 array; a vss
# port at each end. The tail's sources come straight down onto it (tail return RV1, RV2).
pt m3 -$XH $yb1 $XH $yb2
pt m4 -$XH $yb1 $XH $yb2
set nvb [varr via3 [expr {-$XH+0.3}] [expr {$yb1+0.3}] [expr {$XH-0.3}] [expr {$yb2-0.3}]]

# ---- tail XM5, centred on the axis, its fingers from the cell
mos xm5 nfet_01v8 $T5(wf) $T5(l) $T5(nf) 0 $Yt guard 1 viagr 100
set gxt $G(xm5,gx)
set xlt [expr {[sx xm5 0]-0.13}]; set xrt [expr {[sx xm5 $T5(nf)]+0.13}]
# source strap (lower half) out to the ring's right side; drain strap (upper half)
pt m2 $xlt [expr {$Yt-$ht+0.4}] [expr {$gxt+0.2}] [expr {$Yt-0.5}]
pt m2 $xlt [expr {$Yt+0.5}] $xrt [expr {$Yt+$ht-0.4}]
for {set i 0} {$i <= $T5(nf)} {incr i} {
  if {$i % 2 == 0} { sv1 xm5 $i [expr {$Yt-$ht+0.5}] [expr {$Yt-0.6}] } else { sv1 xm5 $i [expr {$Yt+0.6}] [expr {$Yt+$ht-0.5}] }
}
pt via1 [expr {$gxt-0.13}] [expr {$Yt-$ht+0.5}] [expr {$gxt+0.13}] [expr {$Yt-0.6}]
set top {}; set bot {}
for {set j 0} {$j < $T5(nf)} {incr j} { if {$j % 2} {lappend top $j} else {lappend bot $j} }
set xnb [expr {-$gxt-0.8}]
gbar xm5 1 $top [expr {$xnb-0.2}] [expr {[fx xm5 [lindex $top end]]+0.145}]
gbar xm5 0 $bot [expr {$xnb-0.2}] [expr {[fx xm5 [lindex $bot end]]+0.145}]
vw m1 $xnb [expr {$Yt-$ht-0.9}] [expr {$Yt+$ht+0.9}] 0.4
# sources to the band: via2 over the source strap, a metal3 plate down into the band
pt m3 [expr {-$gxt}] $yb1 [expr {$gxt+0.5}] [expr {$Yt-0.5}]
set nts2 [varr via2 [expr {$xlt+0.1}] [expr {$Yt-$ht+0.45}] [expr {$xrt-0.1}] [expr {$Yt-0.55}]]
# drains (cs): via2 over the drain strap onto a metal3 plate, metal4 columns up to the rows
pt m3 $xlt [expr {$Yt+0.5}] $xrt [expr {$Yt+$ht-0.4}]
set ntd2 [varr via2 [expr {$xlt+0.1}] [expr {$Yt+0.55}] [expr {$xrt-0.1}] [expr {$Yt+$ht-0.45}]]

# tail return (vss): strips (a source strip's current runs half a finger at most), via1,
# via2, the plate, then the band from the axis to one end (the other end's port is not
# counted). The strips' contacts to local interconnect are the generator's (mcon along
# each strip).
set nsrc [expr {$T5(nf)/2 + 1}]
set nv1t [ncuts via1 0.26 [expr {$ht*2-1.1}]]
set nmct [ncut1 mcon [expr {$T5(wf)-0.1}]]
set isrc [expr {$ITAIL/($T5(nf)/2.0)}]
jw "tail source strip" m1 0.23 [expr {$isrc/2.0}]
jv "tail source strip via1" via1 $nv1t $isrc
jv "tail source strip mcon" mcon $nmct $isrc
jv "tail sources to the vss plate" via2 $nts2 $ITAIL
jw "vss band, one end" m3 [expr {$yb2-$yb1}] $ITAIL
jv "tail drains to the cs plate" via2 $ntd2 $ITAIL
set Rvss [expr {[rs m1 [expr {$ht/2.0}] 0.23]/$nsrc + [rv via1 [expr {$nv1t*$nsrc}]] + [rv mcon [expr {$nmct*$nsrc}]] \
  + [rv via2 $nts2] + [rs m3 [expr {$Yt-$yb1}] [expr {2*$gxt}]] \
  + [par [rs m3 $XH [expr {$yb2-$yb1}]] [rs m4 $XH [expr {$yb2-$yb1}]]]}]
budget "tail return to a vss port" $Rvss 1.0

# ---- input pair XM1 (A: gp, cp) / XM2 (B: gn, cn): P(rows) rows of short fingers (a
# finger is contacted at one end at L = 0.15; short fingers keep the gate's poly low:
# cells/kt_stage1.spice). In a row, two-finger units sharing a drain strip in the order
# A B B A repeated; the next row B A A B: common centroid in both directions. Two dummy
# fingers at each end of a row (gate and strips on cs: shorted, dropped by LVS).
# Sources on every even strip (cs). Inside a row, three straps on metal2 and metal3
# (cs, cp, cn; via2 all along). Gates: on each side of a row one device's pads rise
# through a via1-via2 stack each to an inner metal3 strap, the other device's pads
# through via1 to an outer metal2 bar (via2 all along to an outer metal3 strap); the
# devices swap sides between top and bottom, so that gp and gn see the same wiring. Each
# row's guard ring is contacted to metal1 along both long sides, between the inner pads,
# and tied to the vss spine at both ends (design review DS3). A's straps run to a connector at the left end of the rows, B's to the
# right end; each connector rises through via3 and via4 arrays to a metal5 line down to
# its coupling caps.
proc pairdev {u r} { expr {(($u % 4 == 0 || $u % 4 == 3) ? 0 : 1) ^ ($r % 2)} }
set Nrow [expr {2*$P(units) + 4}]
set na 0
for {set r 0} {$r < $P(rows)} {incr r} { for {set u 0} {$u < $P(units)} {incr u} { if {[pairdev $u $r] == 0} { incr na } } }
if {2*$na != $P(nf)} { error "layout: the rows give XM1 [expr {2*$na}] fingers, the cell $P(nf)" }
set bh [expr {min(1.2, (2*$hp - 0.06 - 0.62)/3.0)}]
set GRP(0) {}; set GRP(1) {}     ;# gate groups a device: {n pads, strap length, kind}
for {set r 0} {$r < $P(rows)} {incr r} {
  set inst xm12_$r
  set cy $Yrow($r)
  mos $inst nfet_01v8 $P(wf) 0.15 $Nrow 0 $cy guard 1 viagl 40 viagr 40
  set gxp $G($inst,gx)
  # the bands bottom to top: cs, cp, cn in even rows; cp, cn, cs in odd rows, which are
  # even rows turned half a turn (units B A A B, gp's inner strap at the top of every row):
  # two rows are then point-symmetric in wiring as in devices, each gate with one outer
  # strap on the outside of the rows and each drain-to-gate coupling mirrored (gp-cn, gn-cp)
  set bot [list [expr {$cy-$hp+0.03}] [expr {$cy-$hp+0.03+$bh}]]
  set mid [list [expr {$cy-$bh/2.0}] [expr {$cy+$bh/2.0}]]
  set top [list [expr {$cy+$hp-0.03-$bh}] [expr {$cy+$hp-0.03}]]
  if {$r % 2 == 0} { lassign [list $bot $mid $top] BAND($r,cs) BAND($r,cp) BAND($r,cn) } \
  else { lassign [list $bot $mid $top] BAND($r,cp) BAND($r,cn) BAND($r,cs) }
  set xl [expr {[sx $inst 0]-0.13}]; set xr [expr {[sx $inst $Nrow]+0.13}]
  foreach n {cs cp cn} {
    lassign $BAND($r,$n) y1 y2
    pt m2 $xl $y1 $xr $y2
    pt m3 $xl $y1 $xr $y2
    set NV2($r,$n) [varr via2 [expr {$xl+0.1}] [expr {$y1+0.05}] [expr {$xr-0.1}] [expr {$y2-0.05}]]
  }
  set RX(lo) $xl; set RX(hi) $xr
  for {set i 0} {$i <= $Nrow} {incr i} {
    if {$i % 2 == 0 || $i == 1 || $i == $Nrow-1} { set n cs } else {
      set n [expr {[pairdev [expr {($i-3)/2}] $r] ? "cn" : "cp"}]
    }
    lassign $BAND($r,$n) y1 y2
    sv1 $inst $i [expr {$y1+0.07}] [expr {$y2-0.07}]
  }
  # dummy fingers 0, 1, N-2, N-1: pads tied to their (cs) strips
  foreach {i side} [list 1 1 0 0 [expr {$Nrow-2}] 0 [expr {$Nrow-1}] 1] {
    set x1 [expr {[sx $inst $i]-0.115}]; set x2 [expr {[sx $inst [expr {$i+1}]]+0.115}]
    if {$side} { pt m1 $x1 [expr {$cy+$hp-0.1}] $x2 [expr {$cy+$hp+0.39}] } else { pt m1 $x1 [expr {$cy-$hp-0.39}] $x2 [expr {$cy-$hp+0.1}] }
  }
  # gate pads: top pads on the odd fingers, bottom pads on the even ones
  set ti 0                        ;# the device on the inner strap at the top of a row: gp
  foreach s {1 -1} {
    set din [expr {$s > 0 ? $ti : 1-$ti}]
    set I {}; set O {}
    for {set u 0} {$u < $P(units)} {incr u} {
      set j [expr {$s > 0 ? 3+2*$u : 2+2*$u}]
      if {[pairdev $u $r] == $din} { lappend I $j } else { lappend O $j }
    }
    set y0 [expr {$cy + $s*$hp}]
    # inner: a stub from each pad across the guard ring, a via1-via2 stack on each pad (no
    # metal1 bar between the pads: the ring's metal1 contacts sit in the gaps)
    foreach j $I {
      set x [fx $inst $j]
      pt m1 [expr {$x-0.145}] [expr {$y0+$s*0.16}] [expr {$x+0.145}] [expr {$y0+$s*1.0}]
      pt m2 [expr {$x-0.27}] [expr {$y0+$s*0.53}] [expr {$x+0.27}] [expr {$y0+$s*1.07}]
      pt via1 [expr {$x-0.13}] [expr {$y0+$s*0.67}] [expr {$x+0.13}] [expr {$y0+$s*0.93}]
      pt via2 [expr {$x-0.2}] [expr {$y0+$s*0.6}] [expr {$x+0.2}] [expr {$y0+$s*1.0}]
    }
    # outer: via1 on each pad, a metal2 stub out to the metal2 bar, via2 along the bar
    foreach j $O {
      set x [fx $inst $j]
      pt m2 [expr {$x-0.16}] [expr {$y0+$s*0.145}] [expr {$x+0.16}] [expr {$y0+$s*2.8}]
      pt via1 [expr {$x-0.16}] [expr {$y0+$s*0.145}] [expr {$x+0.16}] [expr {$y0+$s*0.405}]
    }
    set xc1 [expr {[fx $inst [lindex $O 0]]-0.16}]; set xc2 [expr {[fx $inst [lindex $O end]]+0.16}]
    pt m2 $xc1 [expr {$y0+$s*2.3}] $xc2 [expr {$y0+$s*2.8}]
    set nbar [varr via2 [expr {$xc1+0.05}] [expr {$y0+$s*2.35}] [expr {$xc2-0.05}] [expr {$y0+$s*2.75}]]
    # metal3 straps: A's (device 0) from the left connector, B's to the right one
    foreach d [list $din [expr {1-$din}]] kind {in out} ya {0.45 2.25} yb {1.15 2.85} {
      if {$kind eq "in"} { set xa [expr {[fx $inst [lindex $I 0]]-0.5}]; set xb [expr {[fx $inst [lindex $I end]]+0.5}]; set n [llength $I] } \
      else { set xa [expr {$xc1-0.3}]; set xb [expr {$xc2+0.3}]; set n [llength $O] }
      if {$d == 0} { set xa [expr {-$gxp-1.5}] } else { set xb [expr {$gxp+1.5}] }
      pt m3 $xa [expr {$y0+$s*$ya}] $xb [expr {$y0+$s*$yb}]
      lappend GRP($d) [list $n [expr {$xb-$xa}] $kind [expr {$yb-$ya}] $nbar]
    }
    # the guard ring's side along the row: contacts (mcon) in each gap of at least 1 um
    # between the inner stubs, 0.14 off them (metal1 0.06 past the cuts at each end), each
    # joined by metal1 to a 0.3 um metal1 strap along the row just outside the stubs' ends
    set yr [expr {$cy + $s*$G($inst,gy)}]
    set ys1 [expr {$y0+$s*1.14}]; set ys2 [expr {$y0+$s*1.44}]
    set xs [list [expr {-$gxp+0.4}]]
    foreach j $I { lappend xs [expr {[fx $inst $j]-0.145-0.14}] [expr {[fx $inst $j]+0.145+0.14}] }
    lappend xs [expr {$gxp-0.4}]
    set nrc 0
    foreach {xa xb} $xs {
      if {$xb - $xa < 1.0} continue
      pt m1 $xa [expr {$yr-$s*0.115}] $xb $ys1
      pt mcon [expr {$xa+0.06}] [expr {$yr-0.085}] [expr {$xb-0.06}] [expr {$yr+0.085}]
      incr nrc
    }
    set RC($r,$s) $nrc
    set xe [expr {$gxp+0.3}]
    pt m1 [expr {-$xe-0.2}] $ys1 [expr {$xe+0.2}] $ys2
    foreach e {-1 1} { sq via1 [expr {$e*$xe}] [expr {($ys1+$ys2)/2.0}] 0.26 }
  }
  # the row's guard ring to the vss spines at both ends (metal2), the straps along its sides
  # down to that line at each end (metal2)
  foreach e {-1 1} {
    ringv1 [expr {$e*$gxp}] $cy
    hw m2 [expr {$e*($gxp-0.2)}] [expr {$e*53.3}] $cy 0.5
    sq via2 [expr {$e*53.3}] $cy 0.4
    vw m2 [expr {$e*$xe}] [expr {$cy-$hp-1.44}] [expr {$cy+$hp+1.44}] 0.4
  }
}
puts "layout: pair rows' guard rings: contact runs along each side (row,side) [array get RC], a metal1 strap along each side, vss at both ends"

# connectors: metal3 bars at the ends of the rows, via3 onto metal4, via4 onto metal5;
# metal5 lines down to the coupling caps' plates
set xcon [expr {$gxp+1.0}]
foreach d {0 1} s {-1 1} {
  set x [expr {$s*$xcon}]
  pt m3 [expr {$x-0.5}] $Yrlo [expr {$x+0.5}] $Yrhi
  pt m4 [expr {$x-0.85}] $Yrlo [expr {$x+0.85}] $Yrhi
  pt m5 [expr {$x-1.5}] [expr {$Ycc-2.0}] [expr {$x+1.5}] $Yrhi
  set NC3($d) [varr via3 [expr {$x-0.3}] [expr {$Yrlo+0.1}] [expr {$x+0.3}] [expr {$Yrhi-0.1}]]
  set NC4($d) [varr via4 [expr {$x-0.65}] [expr {$Yrlo+0.2}] [expr {$x+0.65}] [expr {$Yrhi-0.2}]]
}
# gate path a side, from the coupling caps' plates to the fingers: the caps' via4 arrays
# (four units), the metal5 line to the middle of the connector, via4 and via3, then the
# gate groups in parallel: a metal3 strap fed from one end (a third of its length) and,
# a pad, the poly contact, the finger's poly seen from its end (a third), and the pad's
# own path (inner: stub, via1, via2; outer: via1, metal2 stub; the outer bar's via2 array)
set rpoly [expr {$RSH(poly)*$P(wf)/(3*0.15)}]
set rin [expr {$RCUT(licon) + $rpoly + [rs m1 0.84 0.29] + [rv via1 [ncuts via1 0.26 0.26]] + [rv via2 [ncuts via2 0.4 0.4]]}]
set rout [expr {$RCUT(licon) + $rpoly + [rv via1 [ncuts via1 0.32 0.26]] + [rs m2 2.65 0.32]}]
foreach d {0 1} nm {gp gn} {
  set g 0.0
  foreach grp $GRP($d) {
    lassign $grp n len kind wid nbar
    set r [expr {[rs m3 $len $wid]/3.0 + ($kind eq "in" ? $rin/$n : [rv via2 $nbar] + $rout/$n)}]
    set g [expr {$g + 1.0/$r}]
  }
  set RG($nm) [expr {[rv via4 [expr {4*$ncc}]] + [rs m5 [expr {($Yrlo+$Yrhi)/2.0-$Ycc}] 3.0] \
    + [rv via4 $NC4($d)] + [rv via3 $NC3($d)] + 1.0/$g}]
  budget "$nm: coupling caps to the pair's gates" $RG($nm) $RGBUD
}
set dr [expr {abs($RG(gp)-$RG(gn))/max($RG(gp),$RG(gn))}]
puts [format "layout: budget  gp against gn                                  %6.1f %% (budget 10 %%)" [expr {100*$dr}]]
if {$dr > 0.1} { error "layout: gp and gn differ by more than 10 %" }

# ---- gate bias resistors (gp, gn to vg): one or two series segments a side, beside the
# tail and under the rows; the gate end rises to metal5 and joins the gate's metal5 line,
# the vg end goes down on metal2 to the vg line (metal2) just above the vss band.
proc resv {inst type W l nx cx cy args} {
  global G
  gen $inst $type $cx $cy [list w $W l $l nx $nx {*}$args]
  set G($inst,cx) $cx; set G($inst,cy) $cy; set G($inst,l) $l; set G($inst,nx) $nx
}
# segment k's terminal (top 1 / bottom 0): centre x, y of the contact metal
proc rseg {inst k} { global G; expr {$G($inst,cx) + ($k - ($G($inst,nx)-1)/2.0)*$G($inst,pitch)} }
proc rterm {inst side} { global G; expr {$G($inst,cy) + ($side ? 1 : -1)*($G($inst,l)/2.0 + 0.995)} }

set yvg [expr {$yb2 + 0.6}]
set yrgt [expr {$Yrow(0) - $hp - 3.8}]                    ;# the gate ends
set yrgc [expr {$yrgt - $RG(l)/2.0 - 0.995}]
foreach side {p n} s {-1 1} {
  set inst xrg$side
  set x [expr {$s*($gxt + 3.5)}]
  resv $inst res_high_po_0p69 0.69 $RG(l) $RG(n) $x $yrgc viagb 100
  set G($inst,pitch) 1.17
  # segment order from the axis out: the first segment's top is the gate end
  set k0 [expr {$s < 0 ? $RG(n)-1 : 0}]
  set xg [rseg $inst $k0]
  stack $xg $yrgt 1 5
  hw m5 $xg [expr {$s*$xcon}] $yrgt 2.1
  if {$RG(n) == 1} {
    set xv $xg; set yv [rterm $inst 0]
  } else {
    set k1 [expr {1-$k0}]
    set xv [rseg $inst $k1]; set yv $yrgt
    pt m1 [expr {min($xg,$xv)-0.125}] [expr {[rterm $inst 0]-0.25}] [expr {max($xg,$xv)+0.125}] [expr {[rterm $inst 0]+0.25}]
  }
  stack $xv $yv 1 2
  vw m2 $xv $yvg $yv 0.44   ;# as wide as the via pad, which may lie near the vg line
  # ring (bottom side, metal1) down into the vss band
  set yr [expr {$yrgc-$G($inst,gy)}]
  set ytie [expr {min(max($yr-0.55, $yb1+0.4), $yb2-0.4)}]
  if {$ytie > $yr - 0.2} { error "layout: the gate resistors' ring lies above the vss band" }
  vw m1 $x $ytie $yr 0.44
  stack $x $ytie 1 3
}
hw m2 -$XH [expr {$gxt+3.5+1.17}] $yvg 0.4

# ---- nb: the tail's gate connector out to the left edge (metal4)
set ynb [expr {$Yt+1.0}]
stack $xnb $ynb 1 4
hw m4 -$XH $xnb $ynb 0.6

# ---- cascodes XM3 (tp side, left) and XM4 (tn side, right), mirrored about x = 0, out
# of the tail's width so that the cs columns rise between them
set Xc [expr {$xrt + $C(nf)/2*0.48 + 0.13 + 0.6}]
mos xm3 nfet_01v8 $C(wf) 0.15 $C(nf) [expr {-$Xc}] $Yc guard 1 viagr 100
mos xm4 nfet_01v8 $C(wf) 0.15 $C(nf) $Xc $Yc guard 1 viagl 100
set gxc $G(xm3,gx)
set yncas [expr {$Yc+$hc+1.2}]
foreach d {xm3 xm4} s {-1 1} {
  set xl [expr {[sx $d 0]-0.13}]; set xr [expr {[sx $d $C(nf)]+0.13}]
  set CX($d) [list $xl $xr]
  pt m2 $xl [expr {$Yc-$hc+0.2}] $xr [expr {$Yc-0.5}]
  pt m2 $xl [expr {$Yc+0.5}] $xr [expr {$Yc+$hc-0.2}]
  for {set i 0} {$i <= $C(nf)} {incr i} {
    if {$i % 2 == 0} { sv1 $d $i [expr {$Yc-$hc+0.3}] [expr {$Yc-0.6}] } else { sv1 $d $i [expr {$Yc+0.6}] [expr {$Yc+$hc-0.3}] }
  }
  set top {}; set bot {}
  for {set j 0} {$j < $C(nf)} {incr j} { if {$j % 2} {lappend top $j} else {lappend bot $j} }
  set xo [expr {$s*($Xc+$gxc+0.8)}] ;# gate connector, outer side
  if {$s < 0} {
    gbar $d 1 $top [expr {$xo-0.2}] [expr {[fx $d [lindex $top end]]+0.145}]
    gbar $d 0 $bot [expr {$xo-0.2}] [expr {[fx $d [lindex $bot end]]+0.145}]
  } else {
    gbar $d 1 $top [expr {[fx $d [lindex $top 0]]-0.145}] [expr {$xo+0.2}]
    gbar $d 0 $bot [expr {[fx $d [lindex $bot 0]]-0.145}] [expr {$xo+0.2}]
  }
  vw m1 $xo [expr {$Yc-$hc-0.9}] [expr {$yncas+0.22}] 0.44
  stack $xo $yncas 1 4
  set xcg($d) $xo
  # sources (cp / cn): via2 onto a metal3 plate, where the columns from the rows land
  pt m3 $xl [expr {$Yc-$hc+0.2}] $xr [expr {$Yc-0.5}]
  set NCS2($d) [varr via2 [expr {$xl+0.1}] [expr {$Yc-$hc+0.25}] [expr {$xr-0.1}] [expr {$Yc-0.55}]]
  # drains (tp / tn): via2, metal3, via3, metal4, via4 arrays up into the tank band
  pt m3 $xl [expr {$Yc+0.5}] $xr [expr {$Yc+$hc-0.2}]
  pt m4 $xl [expr {$Yc+0.5}] $xr [expr {$Yc+$hc-0.2}]
  set NCD2($d) [varr via2 [expr {$xl+0.1}] [expr {$Yc+0.55}] [expr {$xr-0.1}] [expr {$Yc+$hc-0.25}]]
  set NCD3($d) [varr via3 [expr {$xl+0.1}] [expr {$Yc+0.56}] [expr {$xr-0.1}] [expr {$Yc+$hc-0.26}]]
  set NCD4($d) [varr via4 [expr {$xl+0.1}] [expr {$Yc+0.5}] [expr {$xr-0.1}] [expr {$Yc+$hc-0.2}]]
}
# ---- stage 2: the cascode gates' local RC: its resistor XRNCL left of XM3's gate
# connector, its top end on the ncl line (yncas), its bottom end on the ncas port line
if {$NCL} {
  set xrn [expr {-($Xc+$gxc+3.0)}]
  set yrnc [expr {$yncas - $NCLc(l)/2.0 - 0.995}]
  resv xrncl res_high_po_0p69 0.69 $NCLc(l) 1 $xrn $yrnc viagb 100
  set G(xrncl,pitch) 0
  stack $xrn $yncas 1 4
  set yrnb [rterm xrncl 0]
  stack $xrn $yrnb 1 4
  # its ring (bottom side) to the left spine on metal2
  set yr [expr {$yrnc-$G(xrncl,gy)}]
  vw m1 $xrn [expr {$yr-0.7}] $yr 0.3
  stack $xrn [expr {$yr-0.55}] 1 2
  hw m2 $xrn -53.3 [expr {$yr-0.55}] 0.4
  sq via2 -53.3 [expr {$yr-0.55}] 0.4
}
# rings to a vss bar between the cascodes (up to row A's rail further on)
set xi [expr {$Xc-$gxc}]
ringv1 [expr {-$xi}] $Yc
ringv1 $xi $Yc
hw m2 [expr {-$xi-0.2}] [expr {$xi+0.2}] $Yc 0.5

# ---- columns on metal4 (0.5 um on a 0.96 um grid): cs from the tail's plate to each
# row's cs strap, between the cascodes; cp / cn from each row's strap to the cascode's
# source plate, under each cascode
set xrow [expr {$RX(hi) - 0.45}]
set CSX {}; set CPX {}
for {set k -60} {$k <= 60} {incr k} {
  set x [expr {$k*0.96}]
  if {abs($x) <= min($xrt, $RX(hi)) - 0.45} { lappend CSX $x }
  lassign $CX(xm3) a b
  if {$x >= max($a, -$RX(hi)) + 0.45 && $x <= $b - 0.45} { lappend CPX $x }
}
if {[llength $CSX] < 1 || [llength $CPX] < 1} { error "layout: no room for the cs or cp columns" }
set ncs [llength $CSX]; set ncp [llength $CPX]
foreach x $CSX {
  vw m4 $x [expr {$Yt+0.5}] [lindex $BAND($rlast,cs) 1] 0.5
  set nt [varr via3 [expr {$x-0.2}] [expr {$Yt+0.6}] [expr {$x+0.2}] [expr {$Yt+$ht-0.5}]]
  for {set r 0} {$r < $P(rows)} {incr r} {
    lassign $BAND($r,cs) y1 y2
    set nr [varr via3 [expr {$x-0.2}] [expr {$y1+0.03}] [expr {$x+0.2}] [expr {$y2-0.03}]]
  }
}
jw "cs column" m4 0.5 [expr {$ITAIL/$ncs}]
jv "cs column onto the tail's plate" via3 $nt [expr {$ITAIL/$ncs}]
jv "cs column onto a row's strap" via3 $nr [expr {$ITAIL/$ncs/$P(rows)}]
foreach s {-1 1} d {xm3 xm4} n {cp cn} {
  foreach x0 $CPX {

    set x [expr {$s < 0 ? $x0 : -$x0}]
    vw m4 $x [lindex $BAND(0,$n) 0] [expr {$Yc-0.5}] 0.5
    set nc [varr via3 [expr {$x-0.2}] [expr {$Yc-$hc+0.3}] [expr {$x+0.2}] [expr {$Yc-0.6}]]
    for {set r 0} {$r < $P(rows)} {incr r} {
      lassign $BAND($r,$n) y1 y2
      set nr [varr via3 [expr {$x-0.2}] [expr {$y1+0.03}] [expr {$x+0.2}] [expr {$y2-0.03}]]
    }
  }
}
jw "cp / cn column" m4 0.5 [expr {$ISIDE/$ncp}]
jv "cp / cn column onto a cascode's plate" via3 $nc [expr {$ISIDE/$ncp}]
jv "cp / cn column onto a row's strap" via3 $nr [expr {$ISIDE/$ncp/$P(rows)}]
# a row's straps carry their current along the row to the columns: at most what the
# fingers beyond the outermost column draw (the strap's metal3 alone counted)
set span [expr {2*$RX(hi)}]
jw "a row's cs strap" m3 $bh [expr {$ITAIL/$P(rows)*($RX(hi)-[lindex $CSX end])/$span}]
jw "a row's cp / cn strap" m3 $bh [expr {$ISIDE/$P(rows)*($RX(hi)-[lindex $CPX end])/$span}]
jv "a row's strap via2" via2 [expr {min($NV2(0,cs), $NV2(0,cp))}] [expr {$ITAIL/$P(rows)}]
set nv1p [ncuts via1 0.26 [expr {$bh-0.14}]]
jv "a pair strip's via1" via1 $nv1p [expr {$ITAIL/$P(nf)}]
jv "cascode sources onto their plate" via2 $NCS2(xm3) $ISIDE
jv "cascode drains, via2" via2 $NCD2(xm3) $ISIDE
jv "cascode drains, via3" via3 $NCD3(xm3) $ISIDE
jv "cascode drains, via4" via4 $NCD4(xm3) $ISIDE
set nv1c [ncuts via1 0.26 [expr {$hc-0.9}]]
jv "a cascode strip's via1" via1 $nv1c [expr {2*$ISIDE/$C(nf)}]
jw "a cascode strip" m1 0.23 [expr {2*$ISIDE/$C(nf)}]
# ---- terminal bias resistors: each 100 kohm is 6 series segments (0.35 x 16.695 um);
# RA0-2 (a side, tp half) in the left flank, RB0-2 mirrored in the right flank.
# One generator array of 18 segments a side; segments chained by metal1 at the ends,
# both ends of each resistor at the top.
set Yrb [expr {66.0+$dY}]
foreach side {a b} s {-1 1} {
  set inst xr$side
  resv $inst res_high_po_0p35 0.35 16.695 18 [expr {$s*43.0}] $Yrb
  set G($inst,pitch) 0.83
  set yt [rterm $inst 1]; set yb [rterm $inst 0]
  for {set r 0} {$r < 3} {incr r} {
    # order along x: for the b side mirror, so that bit r sits at the same distance from the axis
    set ks {}
    for {set i 0} {$i < 6} {incr i} { lappend ks [expr {$s < 0 ? 6*$r+$i : 17-(6*$r+$i)}] }
    for {set i 0} {$i < 5} {incr i} {
      set k1 [lindex $ks $i]; set k2 [lindex $ks [expr {$i+1}]]
      set y [expr {$i % 2 == 0 ? $yb : $yt}]
      pt m1 [expr {min([rseg $inst $k1],[rseg $inst $k2])-0.125}] [expr {$y-0.25}] [expr {max([rseg $inst $k1],[rseg $inst $k2])+0.125}] [expr {$y+0.25}]
    }
    set RE($side,$r,bank) [rseg $inst [lindex $ks 0]]
    set RE($side,$r,tb) [rseg $inst [lindex $ks 5]]
  }
  set RE($side,y) $yt
}

# ================================================================ tank
# ---- tuning bank: bit k = 2^k unit MIMs a side (size from the schematic). tp side (a0-a2
# plates) in the left column pair, tn side (b0-b2) its mirror image on the right: each
# bit sees the same wiring on both sides. Top plates (tp / tn) up to the tank planes
# (metal5), bottom plates joined by bit on metal3 and taken to the switches' tracks.
set Wb [spval $S xc0p w]
foreach u {xc0p xc0n xc1p1 xc1p2 xc1n1 xc1n2 xc2p1 xc2p2 xc2p3 xc2p4 xc2n1 xc2n2 xc2n3 xc2n4} {
  expect $S $u w $Wb l $Wb
}
set hxb [expr {($Wb+1.86)/2.0}]; set hyb [expr {$Wb/2.0+0.2}]
set xbo [expr {50.2-$hxb}]             ;# |x| of the outer column: 1.34 um of MIM rule clearance to the edge lines
set xbi [expr {$xbo-2*$hxb-1.0}]       ;# inner column
set ybank {}
for {set r 0} {$r < 4} {incr r} { lappend ybank [expr {$Ybk+$hyb+$r*(2*$hyb+1.4)}] } ;# 1.4 um: MIM bottom plates 1.2 apart
foreach side {a b} s {-1 1} {
  # row, column (0 inner, 1 outer), bit
  foreach {r c bit} {0 0 2 0 1 2 1 0 2 1 1 2 2 0 1 2 1 1 3 0 0} {
    set u xc${side}${r}${c}
    mim $u $Wb [expr {$s*($c ? $xbo : $xbi)}] [lindex $ybank $r] [expr {$s > 0}]
    topv4 $u
  }
  set xin [expr {$s*($xbi-$hxb)}]; set xout [expr {$s*($xbo+$hxb)}]
  pt m3 $xout [expr {[lindex $ybank 0]-$hyb}] $xin [expr {[lindex $ybank 1]+$hyb}]
  pt m3 $xout [expr {[lindex $ybank 2]-$hyb}] $xin [expr {[lindex $ybank 2]+$hyb}]
  set BY(2) [list [expr {[lindex $ybank 0]-$hyb}] [expr {[lindex $ybank 1]+$hyb}]]
  set BY(1) [list [expr {[lindex $ybank 2]-$hyb}] [expr {[lindex $ybank 2]+$hyb}]]
  set BY(0) [list [expr {[lindex $ybank 3]-$hyb}] [expr {[lindex $ybank 3]+$hyb}]]
  set BX($side,2) [list $xin [lindex $ybank 0]]
  set BX($side,1) [list $xin [lindex $ybank 2]]
  set BX($side,0) [list $xin [lindex $ybank 3]]
}
set ybtop [expr {[lindex $ybank 3]+$hyb}]
set xbin [expr {$xbi-$hxb}]   ;# |x| of the bank's inner edge
# columns between the bank and the rows: bank plates (BV) and the drivers' tb (TV)
# bank columns (BV, 1.0 um, one a bit: bits 2, 1, 0 from the bank inward) and the
# drivers' tb columns (TV, 0.4 um)
set WT 2.5    ;# the bank tracks a0-a2, b0-b2 (metal4)
set SWS 1.2   ;# the bank switches' terminal stubs (metal3)
set bvx [list [expr {$xbin-1.0}] [expr {$xbin-2.35}] [expr {$xbin-3.7}]]
set tvx [list [expr {$xbin-6.1}] [expr {$xbin-5.4}] [expr {$xbin-4.7}]]

# ---- rows of small devices between the bank halves
# row A: the switch drivers' NMOS (left) and the bank switches XS2..XS0 (right of the axis)
foreach d {xi0n xg0n xi1n xg1n xi2n xg2n} { expect $S $d w 0.5 l 0.15 nf 1 }
foreach d {xi0p xg0p xi1p xg1p xi2p xg2p} { expect $S $d w 1 l 0.15 nf 1 }
set gyA 0.0
foreach k {0 1 2} {
  set nf [spval $S xs$k nf]; set wf [expr {[spval $S xs$k w]/double($nf)}]
  set SW($k) [list $wf $nf]
  set gyA [expr {max($gyA, $wf/2.0+0.785)}]
}
# its tracks bottom up: each bit's a and b tracks side by side between vss shield tracks
# (vs0-vs3), so that a and b of a bit have mirrored neighbours; then g, tb and t
row A [expr {max(88.0+$dY, $yncas+($NCL ? 2.4 : 1.2)+0.9+$gyA)}] vss $gyA [list vs0 a2:$WT b2:$WT vs1 a1:$WT b1:$WT vs2 a0:$WT b0:$WT vs3 g0 g1 g2 tb0 tb1 tb2 t0 t1 t2]
set DP 3.7
set x0 [expr {-[lindex $tvx 0]+0.9+0.7+0.79}]
# the inputs' antenna diodes (kit diode, n+ in the substrate): square, side read from the cell
foreach k {0 1 2} {
  if {[spnets $S xdt$k] ne [list vss t$k] || [spmodel $S xdt$k] ne "sky130_fd_pr__diode_pw2nd_05v5"} {
    error "layout: xdt$k in $S must be the kit's diode sky130_fd_pr__diode_pw2nd_05v5 from vss to t$k"
  }
}
set DA [expr {sqrt([spval $S xdt0 area])}]
foreach k {0 1 2} { expect $S xdt$k area [expr {$DA*$DA}] perim [expr {4*$DA}] }
# the bank drivers of one row (NMOS in row A, PMOS in row B), from x0 at a DP = 3.7 um pitch:
# t -> tb (terminal bias) -> g (switch gate) for bits 2, 1, 0; returns the next x. Each
# inverter's output (tb) meets the next gate on metal2 inside the row, so that no gate sees
# the tracks' metal before a drain does (antennas); in row A each input t has its antenna
# diode above the inverter, on the gate's metal3 riser.
proc drivers {row type w rail x0} {
  global DP R G DA
  set s [string index $type 0]
  set x $x0
  foreach k {2 1 0} {
    rdev $row xi$k$s ${type}_01v8 $w 0.15 1 $x t$k $rail tb$k
    set xd [lindex $R($row,xs) end]
    # the gate bar's centre: rdev draws it 0.6 above the strips, 0.44 wide
    set yg [expr {[ytop xi$k$s]+0.82}]
    if {$s eq "n"} {
      # the diode 0.4 clear of the gate's via pad (0.54), tied onto the riser by a via stack
      gen xdt$k diode_pw2nd_05v5 $x 0 [list w $DA l $DA]
      set yd [expr {$yg+0.27+0.4+$G(xdt$k,gy)}]
      placec xdt$k $x $yd
      stack $x $yd 1 3
      vw m3 $x $yg $yd 0.4
    }
    set x [expr {$x+$DP}]
    rdev $row xg$k$s ${type}_01v8 $w 0.15 1 $x tb$k $rail g$k
    # tb: the drain's band (metal2, at the row's centre) up beside the next gate and across to it
    vw m2 $xd $R($row,cy) [expr {$yg+0.2}] 0.4
    hw m2 $xd $x $yg 0.4
    set x [expr {$x+$DP}]
  }
  return $x
}
set x [drivers A nfet 0.5 vss $x0]
# links between row A and row B tracks, in the gap after the drivers
set xlink [expr {$x-$DP+0.79+0.7+1.0}]
set x [expr {$xlink+9*0.7+0.3+0.7}]
# bank switches: a plates on the source (left) stub, b plates on the drain (right) stub
foreach k {2 1 0} {
  lassign $SW($k) wf nf
  set g [gxf 0.15 $nf]
  set x [expr {$x+$g}]
  rdev A xs$k nfet_01v8 $wf 0.15 $nf $x g$k a$k b$k $SWS
  set x [expr {$x+$g+2*(0.5+$SWS)+0.5}]
}
if {$x - 2*(0.5+$SWS)-0.5 + 0.5+$SWS+0.3 > [lindex $tvx 0] - 0.5} { error "layout: row A does not fit between the bank halves: it ends at [expr {$x - 0.5 - $SWS + 0.3}], the tb columns start at [expr {[lindex $tvx 0] - 0.5}]" }
rowwires A [expr {-$xbin+0.5}] [expr {$xbin-0.5}]
# the shield tracks vs0-vs3 (vss) to row A's rail: a metal3 riser on the axis (it continues
# the cascodes' ring bar), via3 onto each
vw m3 0 [expr {$R(A)-0.2}] [expr {$T(A,vs3)+0.2}] 0.4
foreach v {vs0 vs1 vs2 vs3} { sq via3 0 $T(A,$v) 0.4 }
# row B: the drivers' PMOS, above their NMOS; its t tracks leave over the bank's top
set yB [expr {max($ybtop + 0.8 - (1.33+1.2+6*0.9), $R(A,top) + 1.33 + 1.4)}]
row B $yB vdd 1.33 {tb0 tb1 tb2 g0 g1 g2 t0 t1 t2}
set x [drivers B pfet 1 vdd $x0]
set xBend [expr {$xlink+9*0.7}]
rowwires B [expr {$x0-2.0}] $xBend
set x $xlink
foreach n {tb0 tb1 tb2 g0 g1 g2 t0 t1 t2} {
  vw m3 $x [expr {$T(A,$n)-0.2}] [expr {$T(B,$n)+0.2}] 0.4
  sq via3 $x $T(A,$n) 0.4
  sq via3 $x $T(B,$n) 0.4
  set x [expr {$x+0.7}]
}
# bank plates to the a / b tracks: metal3 from each bit's plates to its own column
foreach side {a b} s {-1 1} {
  foreach k {2 1 0} i {0 1 2} {
    lassign $BX($side,$k) xe ye
    set xv [expr {$s*[lindex $bvx $i]}]
    # from the bit's plates at the height nearest its track, 2 um across to the column
    lassign $BY($k) p1 p2
    set yt $T(A,$side$k)
    set yh [expr {min(max($yt, $p1+1.0), $p2-1.0)}]
    hw m3 $xe [expr {$xv-$s*0.5}] $yh 2.0
    vw m3 $xv [expr {min($yh, $yt-$WT/2.0)}] [expr {max($yh, $yt+$WT/2.0)}] 1.0
    set n3 [varr via3 [expr {$xv-0.43}] [expr {$yt-$WT/2.0+0.07}] [expr {$xv+0.43}] [expr {$yt+$WT/2.0-0.07}]]
    set RB($side,$k,col) [expr {[rs m3 [expr {abs($xe-$xv)}] 2.0] + [rs m3 [expr {abs($yt-$yh)}] 1.0] + [rv via3 $n3]}]
    set BV($side,$k) $xv
    set YH($side,$k) $yh
  }
}
# the bank plates and the drivers' outputs down to the terminal-bias resistors (flanks)
foreach k {0 1 2} {
  foreach s {-1 1} side {a b} {
    set x [expr {$s*[lindex $tvx $k]}]
    set TV($side,$k) $x
    sq via3 $x $T(A,tb$k) 0.4
  }
}
# each end on its own level (metal2, 0.7 um apart), metal1 down onto the segment's contact
set i 0
foreach k {0 1 2} {
  foreach what {bank tb} {
    set yl [expr {77.6+$dY+0.7*$i}]
    incr i
    foreach side {a b} {
      set xv [expr {$what eq "bank" ? $BV($side,$k) : $TV($side,$k)}]
      set ytop [expr {$what eq "bank" ? $YH($side,$k) : $T(A,tb$k)}]
      set xe $RE($side,$k,$what)
      vw m3 $xv $yl $ytop 0.4
      sq via2 $xv $yl 0.4
      hw m2 $xv [expr {$xe + ($xe < $xv ? -0.25 : 0.25)}] $yl 0.5
      sq via1 $xe $yl 0.3
      vw m1 $xe $RE($side,y) [expr {$yl+0.2}] 0.3
    }
  }
}

# ================================================================ kt_neggm
# Its own section: the devices are read from cells/kt_neggm.spice (with the
# instance's parameters from kt_stage1), so that the drawing follows that file.
# The cross-coupled pair XMX1/XMX2 sits on the axis between the tp and tn halves;
# every other device (tail, limiters, input diode, shunt and switches, all NMOS
# on vss) stands in row C below it, its terminals on row C's tracks.
proc neggm {yrail} {
  global G T R NG
  set f $NG(file)
  set devs {}; set nets {}; set gymax 0.0
  foreach d $NG(insts) {
    lassign [spnets $f $d] dn gn sn bn
    if {$d eq "xmx1" || $d eq "xmx2"} continue
    if {[spmodel $f $d] ne "sky130_fd_pr__nfet_01v8" || $bn ne "vss"} {
      error "layout: kt_neggm device $d is not an NMOS on vss; the neg-gm section draws only those"
    }
    set nf [spval $f $d nf]; set wf [expr {[spval $f $d w]/double($nf)}]; set l [spval $f $d l]
    lappend devs [list $d $wf $l $nf $gn $sn $dn]
    foreach n [list $gn $sn $dn] { if {$n ne "vss" && [lsearch $nets $n] < 0 && $n ne "sx"} { lappend nets $n } }
    set gymax [expr {max($gymax, $wf/2.0+0.785)}]
  }
  lappend nets sx   ;# top track: the pair's tail node rises from it to the pair
  set yC [expr {$yrail + $gymax + 0.9}]
  row C $yC vss $gymax $nets
  # devices left to right in the file's order, centred on the axis
  set tot 0.0
  foreach dv $devs { lassign $dv d wf l nf; set tot [expr {$tot + 2*[gxf $l $nf] + 2.4}] }
  set x [expr {-$tot/2.0}]
  foreach dv $devs {
    lassign $dv d wf l nf gn sn dn
    set g [gxf $l $nf]
    set x [expr {$x+$g+1.2}]
    rdev C $d nfet_01v8 $wf $l $nf $x $gn $sn $dn
    set x [expr {$x+$g+1.2}]
  }
  # the tracks across the whole width (the ports at the left edge): each passes under the tp
  # and the tn edge strip alike
  rowwires C -54.0 54.0

  # cross-coupled pair: two rows of 4 fingers, each row [dummy A B dummy]:
  #   upper row strips tp tp sx tn tn: XMX1 (tp, gate tn) left of XMX2 (tn, gate tp);
  #   lower row strips tn tn sx tp tp: XMX2 left of XMX1 -> a cross quad (common centroid).
  # The dummies share the outer strips and are tied to them (shorted, dropped by LVS),
  # so tp and tn each carry one dummy a row, on opposite sides: the halves stay equal.
  foreach d {xmx1 xmx2} { if {[spval $f $d nf] != 2} { error "layout: $d must have 2 fingers (one a row of the cross quad)" } }
  set wq [expr {[spval $f xmx1 w]/2.0}]
  if {abs([spval $f xmx2 w]/2.0 - $wq) > 1e-6 || [spval $f xmx1 l] != [spval $f xmx2 l]} { error "layout: XMX1 and XMX2 differ" }
  set lq [spval $f xmx1 l]
  set xq 0.0
  set y2 [expr {$T(C,sx)+0.6+$wq/2.0+0.785+0.3}]
  set y1 [expr {$y2+$wq+2.6}]
  mos xcc1 nfet_01v8 $wq $lq 4 $xq $y1 guard 1 viagl 100
  mos xcc2 nfet_01v8 $wq $lq 4 $xq $y2 guard 1 viagl 100
  foreach d {xcc1 xcc2} {
    set yt [ytop $d]; set yb [ybot $d]
    # upper bar: strips 3, 4 and the pads of fingers 1 and 3
    pt m1 [expr {[sx $d 3]-0.115}] $yt [expr {[sx $d 4]+0.115}] [expr {$yt+0.39}]
    pt m1 [expr {[fx $d 1]-0.145}] [expr {$yt+0.16}] [expr {$xq+2.8}] [expr {$yt+0.39}]
    # lower bar: strips 0, 1 and the pads of fingers 0 and 2
    pt m1 [expr {[sx $d 0]-0.115}] [expr {$yb-0.39}] [expr {[sx $d 1]+0.115}] $yb
    pt m1 [expr {[sx $d 0]-0.115}] [expr {$yb-0.39}] [expr {[fx $d 2]+0.145}] [expr {$yb-0.16}]
    # sx: strip 2 to the left on metal2
    sv1 $d 2 [expr {$G($d,cy)-0.6}] [expr {$G($d,cy)+0.6}]
    pt m2 [expr {$xq-2.7}] [expr {$G($d,cy)-0.3}] [expr {$xq+0.16}] [expr {$G($d,cy)+0.3}]
    sq via2 [expr {$xq-2.5}] $G($d,cy) 0.4
  }
  # upper row's lower bar (tp) meets the lower row's upper bar (tp) between the rows
  set ym [expr {($y1+$y2)/2.0}]
  vw m1 $xq [expr {[ytop xcc2]+0.16}] [expr {[ybot xcc1]-0.16}] 0.5
  stack $xq $ym 1 5
  hw m5 $xq -51.5 $ym 2.1
  # tn: upper row's upper bar and lower row's lower bar, joined on metal3 at x = +2.6
  set ya [expr {[ytop xcc1]+0.275}]; set yb [expr {[ybot xcc2]-0.275}]
  pt m1 [expr {[fx xcc2 2]+0.145}] [expr {$yb-0.115}] [expr {$xq+2.82}] [expr {$yb+0.115}]
  stack [expr {$xq+2.6}] $ya 1 3
  stack [expr {$xq+2.6}] $yb 1 3
  set yn [expr {$ya+2.4}]
  vw m3 [expr {$xq+2.6}] $yb $yn 0.4
  stack [expr {$xq+2.6}] $yn 3 5
  hw m5 [expr {$xq+2.6}] 51.5 $yn 2.1
  # sx down to its track (the top one)
  vw m3 [expr {$xq-2.5}] $T(C,sx) $y1 0.4
  sq via3 [expr {$xq-2.5}] $T(C,sx) 0.4
  # guard rings (left sides) to the vss spine on the left edge (metal2)
  foreach d {xcc1 xcc2} {
    ringv1 [expr {$xq-$G($d,gx)}] [expr {$G($d,cy)-1.0}]
    hw m2 [expr {$xq-$G($d,gx)+0.15}] -53.3 [expr {$G($d,cy)-1.0}] 0.4
    sq via2 -53.3 [expr {$G($d,cy)-1.0}] 0.4
  }
  return [list $y1 $ym $yn]
}

# ================================================================ tank capacitor, planes, supplies, ports
lassign [neggm [expr {$T(B,t2)+0.6}]] ycc1 ymtp yntn
# ---- fixed tank capacitor XCT (tp top plate, tn bottom plate), on the axis above the neg-gm pair
set Wt [spval $S xct w]
expect $S xct l $Wt
# the top region holds XCT and, in stage 2, the cascode gates' capacitor beside it
set Htop [expr {$NCL ? max($Wt, $NCLc(w)) : $Wt}]
set yx [expr {$yntn + 1.05 + 2.0 + $Htop/2.0 + 0.2}]
mim xct $Wt 0 $yx 0
topv4 xct
lassign $G(xct,top) x1 y1 x2 y2
pt m5 $x1 $y1 $x2 $y2
lassign $G(xct,strip) sx1 sy1 sx2 sy2
# XCT carries half of the tank's capacitive current: its lines to the edge strips are 8 um
# of metal5, and its bottom plate reaches metal5 through a via4 array
set WL 8.0
pt m4 $sx1 [expr {$yx-$WL/2.0}] [expr {$sx2+2.7}] [expr {$yx+$WL/2.0}]
set nct4 [varr via4 [expr {$sx2+0.35}] [expr {$yx-$WL/2.0+0.2}] [expr {$sx2+2.55}] [expr {$yx+$WL/2.0-0.2}]]
hw m5 [expr {$sx2+0.2}] 51.5 $yx $WL
hw m5 -51.5 $x1 $yx $WL
set ytop [expr {$yx+$Htop/2.0+1.0}]
# ---- stage 2: the cascode gates' capacitor in two halves (top plate ncl, bottom plate vss),
# XCNCL1 left of XCT under the tp line and XCNCL2 its mirror image right of it under the tn
# line, 3.2 um off XCT's plate (clear of XCT's metal4 to the tn line); each bottom plate to
# its edge's vss spine on metal3, each top plate down to the ncl line by a metal3 riser at
# its edge
if {$NCL} {
  set Wn $NCLc(w)
  set xn [expr {-(($Wt+1.86)/2.0 + 3.2 + ($Wn+1.86)/2.0)}]
  mim xcncl1 $Wn $xn $yx 0
  lassign $G(xcncl1,m3) nx1 ny1 nx2 ny2
  hw m3 -53.3 $nx1 $yx 2.0
  lassign $G(xcncl1,top) tx1 ty1 tx2 ty2
  set yrise [expr {$ty1 + 1.0}]
  hw m4 -51.7 [expr {$tx1+1.0}] $yrise 0.6
  mim xcncl2 $Wn [expr {-$xn}] $yx 1
  lassign $G(xcncl2,m3) nx1 ny1 nx2 ny2
  hw m3 $nx2 53.3 $yx 2.0
  lassign $G(xcncl2,top) tx1 ty1 tx2 ty2
  hw m4 [expr {$tx2-1.0}] 51.7 $yrise 0.6
  foreach s {-1 1} {
    sq via3 [expr {$s*51.7}] $yrise 0.4
    vw m3 [expr {$s*51.7}] $yncas $yrise 0.4
    sq via3 [expr {$s*51.7}] $yncas 0.4
  }
}

# ---- tank planes (metal5): tp on the left half, tn its mirror image. A band over the
# cascode drains up to the bank, a plate over each bank half, a 10 um strip up the outer
# edge to the neg-gm pair and the fixed capacitor, which reach across to it.
foreach s {-1 1} {
  pt m5 [expr {$s*51.5}] [expr {$Yc+0.5}] [expr {$s*1.0}] $Ybk
  pt m5 [expr {$s*51.5}] [expr {$Ybk-0.5}] [expr {$s*($xbin-0.2)}] [expr {$ybtop+0.3}]
  pt m5 [expr {$s*51.5}] [expr {$ybtop+0.3}] [expr {$s*41.5}] [expr {$ytop-0.5}]
}
# tank band from the cascode drains to the coil port: the drains' strips (half a finger
# at most) and via1, the via2, via3 and via4 arrays, the band out to the edge strip (its
# height as its width), the strip up to the port
set nv1c [ncuts via1 0.26 [expr {$hc-0.9}]]
set Rtank [expr {[rs m1 [expr {$hc/2.0}] 0.23]/($C(nf)/2) + [rv via1 [expr {$nv1c*$C(nf)/2}]] \
  + [rv via2 $NCD2(xm3)] + [rv via3 $NCD3(xm3)] + [rv via4 $NCD4(xm3)] \
  + [rs m5 [expr {49.0-$Xc}] [expr {$Ybk-$Yc-0.5}]] + [rs m5 [expr {$ytop-1.5-$Ybk}] 10.0]}]
budget "tank band, cascode drains to the coil port" $Rtank 2.0
jw "tank band (metal5)" m5 [expr {$Ybk-$Yc-0.5}] $ISIDE
jw "tank edge strip (metal5)" m5 10.0 $ISIDE

# ---- ncas: both cascodes' gate connectors on one metal4 line, out to the left edge
if {$NCL} {
  # stage 2: ncas to the local RC's resistor, ncl from it to both connectors and to both
  # risers (edge to edge: it runs under the tp and the tn band alike)
  hw m4 -51.7 51.7 $yncas 0.6
  hw m4 -$XH $xrn $yrnb 0.6
} else {
  # (on to the right edge, so that the line runs under the tp and the tn band alike)
  hw m4 -$XH $XH $yncas 0.6
}
# nl: the neg-gm limiters' line stays on row C's own track, a port of its own at the left
# edge (kt_bias drives it apart from the tail's nb, which low-power mode halves)
if {![info exists T(C,nl)]} { error "layout: kt_neggm has no nl net; row C needs its nl track" }

# ---- vss: the band, the rows' rails, and a metal3 spine up each edge joining them
foreach s {-1 1} {
  set x [expr {$s*53.3}]
  vw m3 $x $yb1 [expr {$yx+1.0}] 0.6
  sq via2 $x $R(A) 0.4
}
foreach s {-1 1} { sq via2 [expr {$s*53.3}] $R(C) 0.4 }
hw m2 -$XH $XH $R(A) 0.5
# the cascodes' ring bar up to row A's rail
vw m3 0 [expr {$Yc-0.25}] [expr {$R(A)+0.25}] 0.5
sq via2 0 $Yc 0.4
sq via2 0 $R(A) 0.4
# the bias resistor arrays' rings (outer side)
foreach d {xra xrb} s {-1 1} {
  set x [expr {$G($d,cx)+$s*$G($d,gx)}]
  ringv1 $x [expr {$G($d,cy)+3.0}]
  hw m2 $x [expr {$s*53.3}] [expr {$G($d,cy)+3.0}] 0.5
  sq via2 [expr {$s*53.3}] [expr {$G($d,cy)+3.0}] 0.4
}
# ---- vdd: row B's rail to the left edge (the drivers' PMOS are the only vdd devices)
hw m2 -$XH $XH $R(B) 0.5
# t0..t2: row B's tracks out over the bank top to the left edge (metal4)
# (all three, and vdd, across the whole width: each passes under the tp and the tn edge strip alike)
foreach n {t0 t1 t2} { hw m4 -$XH $XH $T(B,$n) 0.4 }

# ---- bank bits: each bit's path a side, plates to the switch, besides the switch itself
# (the column, the track from the column to the switch's stub, the stub with its via3
# and via2 arrays, the switch's band and its strips' via1)
foreach k {0 1 2} {
  lassign $SW($k) wf nf
  # the switch's strips from their metal1 (the generator's device, its contacts included,
  # is the switch): via1 along each (a single finger's whole strip, else its half: source
  # strips the lower half, drain strips the upper); the other half's current runs along
  # the strip's metal1 to the via1 row, fed all along: a twelfth of that half's resistance
  set lv [expr {$nf == 1 ? $wf-0.24 : $wf/2.0-0.24}]
  set rb 0.0
  foreach side {a b} t {s d} {
    set nst [expr {$nf == 1 ? 1 : ($t eq "s" ? $nf/2 + 1 : $nf - $nf/2)}]
    set rstr [expr {[rv via1 [expr {[ncuts via1 0.26 $lv]*$nst}]] + ($nf == 1 ? 0.0 : [rs m1 [expr {$wf/2.0}] 0.23]/12.0/$nst)}]
    set r [expr {$RB($side,$k,col) + [rs m4 [expr {abs($BV($side,$k) - $G(xs$k,$t,x))}] $WT] \
      + [rv via3 $G(xs$k,$t,n3)] + [rs m3 $G(xs$k,$t,l3) $SWS] + [rv via2 $G(xs$k,$t,n2)] + $rstr}]
    set rb [expr {$rb + $r}]
    puts [format "layout: bank bit %d %s side: column %.2f, track %.2f, stub via3 %.2f (%d), stub %.2f, via2 %.2f (%d), strips %.2f" $k $side $RB($side,$k,col) [rs m4 [expr {abs($BV($side,$k) - $G(xs$k,$t,x))}] $WT] [rv via3 $G(xs$k,$t,n3)] $G(xs$k,$t,n3) [rs m3 $G(xs$k,$t,l3) $SWS] [rv via2 $G(xs$k,$t,n2)] $G(xs$k,$t,n2) $rstr]
  }
  budget "bank bit $k, a plates to b plates less the switch" $rb 5.0
}

# ---- ports, labelled on metal in the top cell
lpin vss m4 -53.2 [expr {($yb1+$yb2)/2.0}] 1.2
lpin vss m4 53.2 [expr {($yb1+$yb2)/2.0}] 1.2
lpin vdd m2 -53.7 $R(B)
lpin vg m2 -53.7 $yvg
lpin nb m4 -53.7 $ynb
lpin nl m4 -53.7 $T(C,nl)
lpin ncas m4 -53.7 [expr {$NCL ? $yrnb : $yncas}]
lpin en m4 -53.7 $T(C,en)
lpin iq m4 -53.7 $T(C,iq)
foreach n {t0 t1 t2} { lpin $n m4 -53.7 $T(B,$n) 0.3 }
lpin tp m5 -49.5 [expr {$ytop-1.5}] 1.6
lpin tn m5 49.5 [expr {$ytop-1.5}] 1.6
lpin inp m3 [expr {-$xc0-$pcx/2.0}] 0.5
lpin inn m3 [expr {$xc0+$pcx/2.0}] 0.5

# ================================================================ write
writegds $CELL
} err]} {
  puts stderr "layout: FAILED: $err"
  exit 1
}
quit -noprompt
