# kt_bias layout: the bias generator, drawn with the kit's device generators
if {[catch {
source layout/kt_lib.tcl

# Draw kt_bias from cells/kt_bias.spice (make layout DRAWN=kt_bias: Magic, the kit's rc file,
# from the project's root) into build/gds/kt_bias.gds; stop on a device that this script does
# not draw. Floorplan, bottom to top: the vss strip and the vdd strip (metal4, the block's
# width); row N (every NMOS, the resistors, the MIM at the right end); the P band (row P's
# switches and logic left, the PMOS mirror array right), a channel of metal3 columns between
# them (links between the rows' tracks, port risers to the metal4 stubs on the top edge).
drc off
units internal
snap internal
set CELL kt_bias
load $CELL
set S cells/$CELL.spice
spread $S
set DONE {}

# Set the currents at ff_hot that the straps and vias are sized for, with no duty-cycle
# credit: the block's supply current, 302 uA at ff_hot (signoff sim signoff/kt_bias.toml bias
# --schematic), taken as 0.5 mA for the spread of the vg/ncas stack; every supply path carries it.
set IDD 0.5
# (a line diode's current at ff_hot: the 40 uA copy, 62 uA at ff_hot (cell comments), to 0.07 mA)
set ILINE 0.07
# (the vg/ncas stack: XPS, 32 of the 64 um of the mirror's A devices, so half of IDD at most)
set ISTK 0.25
# (the vddl copies: 10 of the 64 um, to 0.1 mA)
set IVDDL 0.1
# (a um of a copy's width: the 64 um of the mirror's A devices share IDD at most)
set IUM [expr {$IDD/64.0}]

# Read a device from the cell: {type wf l nf d g s}; k splits it into k equal devices
proc cdev {inst {k 1}} {
  global S DONE
  if {![info exists ::SP($S,$inst)]} { error "layout: no $inst in $S" }
  lassign [spnets $S $inst] d g s b
  set t [spmodel $S $inst]
  if {![regsub {^sky130_fd_pr__([np]fet_01v8)$} $t {\1} type]} { error "layout: $inst is a $t; this section draws 1.8 V MOS only" }
  set nf [spval $S $inst nf]
  set w [spval $S $inst w]
  set body [expr {$type eq "nfet_01v8" ? "vss" : "vdd"}]
  if {$b ne $body} { error "layout: $inst has its body on $b; the rows hold NMOS on vss and PMOS on vdd" }
  lappend DONE $inst
  list $type [expr {$w/double($nf*$k)}] [spval $S $inst l] $nf $d $g $s
}
# Make a row entry: {name type wf l nf gnet leftnet rightnet sw}; flip puts the drain on the left
proc ent {inst {name ""} {k 1} {flip 0} {sw 0.4}} {
  lassign [cdev $inst $k] type wf l nf d g s
  if {$name eq ""} { set name $inst }
  if {$flip} { list $name $type $wf $l $nf $g $d $s $sw } else { list $name $type $wf $l $nf $g $s $d $sw }
}

# Plan a row: x of its devices, and the x span of every net's track (SPAN(row,net) = {xmin
# xmax}); a device's extent runs from its left stub to its right one
proc span {row net x {w 0.4}} {
  global SPAN R
  if {[info exists R($row,net)] && $net eq $R($row,net)} return
  set a [expr {$x-$w/2.0-0.2}]; set b [expr {$x+$w/2.0+0.2}]
  if {[info exists SPAN($row,$net)]} {
    lassign $SPAN($row,$net) a0 b0
    set a [expr {min($a,$a0)}]; set b [expr {max($b,$b0)}]
  }
  set SPAN($row,$net) [list $a $b]
}
proc rplan {row ents x} {
  global PL
  foreach e $ents {
    lassign $e name type wf l nf g sn dn sw
    set gx [gxf $l $nf]
    set cx [expr {$x + $sw + 0.5 + $gx}]
    lappend PL($row) [list $name $type $wf $l $nf $cx $g $sn $dn $sw]
    span $row $g $cx
    span $row $sn [expr {$cx-$gx-0.5-$sw/2.0}] $sw
    span $row $dn [expr {$cx+$gx+0.5+$sw/2.0}] $sw
    # leave 0.35 um between the stubs of neighbours (their via2 pads 0.54 wide: 0.21 of metal2 space)
    set x [expr {$cx + $gx + 0.5 + $sw + 0.35}]
  }
  return $x
}
# Assign the nets of a row to metal4 levels 0.5 um apart, nets that do not meet in x
# (1 um apart at least) sharing a level; widths from WID (0.4 by default); a net in fixed
# (net -> level) has its level to itself. Returns {{net level ...} {level widths}}.
proc levels {row {fixed {}}} {
  global SPAN WID
  set order {}
  foreach k [array names SPAN "$row,*"] {
    set n [lindex [split $k ,] 1]
    lappend order [list $n [lindex $SPAN($k) 0]]
  }
  set order [lsort -real -index 1 [lsort -index 0 $order]]
  set ends {}; set lw {}; set resv {}; set out {}
  dict for {n lv} $fixed {
    while {[llength $ends] <= $lv} { lappend ends -1e9; lappend lw 0.4 }
    lset lw $lv [expr {[info exists WID($n)] ? $WID($n) : 0.4}]
    lappend resv $lv
    dict set out $n $lv
  }
  foreach o $order {
    set n [lindex $o 0]
    if {[dict exists $out $n]} continue
    lassign $SPAN($row,$n) a b
    set w [expr {[info exists WID($n)] ? $WID($n) : 0.4}]
    set lv -1
    for {set i 0} {$i < [llength $ends]} {incr i} {
      if {[lsearch $resv $i] >= 0} continue
      if {[lindex $ends $i] + 1.0 < $a && abs([lindex $lw $i] - $w) < 1e-6} { set lv $i; break }
    }
    if {$lv < 0} { lappend ends $b; lappend lw $w; set lv [expr {[llength $ends]-1}] } else { lset ends $lv $b }
    dict set out $n $lv
  }
  return [list $out $lw]
}
# Set up a row from its plan: rail, levels, T/TW of each net
proc rowup {row cy railnet gymax {fixed {}}} {
  global T TW R
  set R($row,net) $railnet
  lassign [levels $row $fixed] lv lw
  set tk {}
  for {set i 0} {$i < [llength $lw]} {incr i} { lappend tk "L$i:[lindex $lw $i]" }
  row $row $cy $railnet $gymax $tk
  dict for {n i} $lv { set T($row,$n) $T($row,L$i); set TW($row,$n) $TW($row,L$i) }
}
# Draw a row's planned devices and its tracks
proc rowdraw {row} {
  global PL SPAN T TW
  foreach p $PL($row) {
    lassign $p name type wf l nf cx g sn dn sw
    rdev $row $name $type $wf $l $nf $cx $g $sn $dn $sw
  }
  foreach k [array names SPAN "$row,*"] {
    set n [lindex [split $k ,] 1]
    lassign $SPAN($k) a b
    hw m4 $a $b $T($row,$n) $TW($row,$n)
  }
}
# Find the tallest ring half-height of a row
proc gymax {row} {
  global PL
  set g 0.0
  foreach p $PL($row) { set g [expr {max($g, [lindex $p 2]/2.0+0.785)}] }
  return $g
}

# ================================================================ the devices, read from the cell
# List row N (NMOS on the vss rail), left part: the enable logic, the reference pair with
# its footers, the cascode-gate diode and its pull-down. XM0 and XM1 are each drawn as two
# halves in the order XM0 XM1 XM1 XM0 (common centroid), the second pair mirrored; the
# footers XF0 and XF1 at the two ends, mirror images of each other.
set NA [list [ent xin] [ent xgn1] [ent xgn2] [ent xnan2] [ent xnan1 "" 1 1] [ent xfdn] \
  [ent xf0 "" 1 1] [ent xm0 xm0a 2] [ent xm1 xm1a 2] [ent xm1 xm1b 2 1] [ent xm0 xm0b 2 1] [ent xf1] \
  [ent xmwc] [ent xd1]]
# List row N's right part: the line diodes, each cascode beside its diode, line pairs mirror images
# (nb1 | nb2, nl | nbuf), the lines' pull-downs, the vg and ncas pull-downs, the pair
# replica XMR beside its resistor
set NB [list [ent xmb1] [ent xmcb1] [ent xmcb2 "" 1 1] [ent xmb2 "" 1 1] [ent xd2] [ent xd3] \
  [ent xml] [ent xmcl] [ent xmcbb "" 1 1] [ent xmbb "" 1 1] [ent xd7] [ent xd4] [ent xd5] [ent xd6] [ent xmr "" 1 1]]
# List row P (PMOS, rail vdd): the supply switch XPEN and the low-power switch XLP (wide
# stubs: they carry the mirror's whole current), the enable inverter, the mirror's pull-up,
# the neg-gm enable gate, the vg fast-start detector and booster
set WID(vddb) 2.0   ;# the mirror's whole current, from XPEN to the array (budget below)
set WID(vddl) 0.6   ;# 0.6: a wide stub's via3 array needs 0.46 of track
set NP [list [ent xpen "" 1 0 1.0] [ent xlp "" 1 1 0.6] [ent xip] [ent xpu] [ent xgp1] [ent xgp2] \
  [ent xnap2] [ent xnap1] [ent xfdp] [ent xbst]]

# Read the PMOS mirror: stacks A (on vddb or vddl) over B (to the output), all gates on pg,
# read from the cell as {output supply middle finger-width fingers}: each device drawn as the
# cell gives it (w, nf), its fingers w/nf wide (the models bin on the finger width); A and B
# of a stack alike. A unit is one finger of A over one finger of B.
set LU [spval $S xp0a l]
set STK {}
foreach a $SP($S) {
  lassign [spnets $S $a] d g s b
  if {[spmodel $S $a] ne "sky130_fd_pr__pfet_01v8" || $g ne "pg" || [lsearch {vddb vddl} $s] < 0} continue
  set bdev ""
  foreach c $SP($S) { lassign [spnets $S $c] d2 g2 s2; if {$g2 eq "pg" && $s2 eq $d} { set bdev $c } }
  if {$bdev eq ""} { error "layout: $a has no B device on its drain $d" }
  foreach x [list $a $bdev] { expect $S $x l $LU; lappend DONE $x }
  foreach k {w nf} {
    if {abs([spval $S $a $k] - [spval $S $bdev $k]) > 1e-6} { error "layout: $a and $bdev differ in $k" }
  }
  set nf [expr {int(round([spval $S $a nf]))}]
  lappend STK [list [lindex [spnets $S $bdev] 0] $s $d [expr {[spval $S $a w]/double($nf)}] $nf]
}
proc stk {out sup} {
  global STK
  foreach k $STK { lassign $k o s; if {$o eq $out && $s eq $sup} { return $k } }
  error "layout: no copy of $out on $sup in the cell"
}
proc mid {out sup} { lindex [stk $out $sup] 2 }
# Count the units that the arrangement below uses, against the cell's
proc use {out sup} { global USE; set k "$out,$sup"; if {![info exists USE($k)]} { set USE($k) 0 }; incr USE($k) }
# Arrange the mirror: one row of sub-arrays, each its own diffusion and guard ring, of one
# finger width. Centre: XP0 (pg) and XPWC (nwc) on a shared vddb strip, a shorted dummy finger
# at each end. Every other unit stands alone, a shorted dummy finger at each end (every unit
# of the array sees the same neighbours), A next to its supply strip on the side toward the
# centre and B outward, as the diode's own A and B stand: each copy stacked the same way.
# Each line has one unit a side, at the same distance from the centre (common centroid on the
# centre's vddb strip); ncas (XPS, four fingers) two a side. From the centre out, finger
# widths grow: nbuf (2 um), nb1, nb2, nl (4 um), ncas, ncas (8 um). nb1, nb2 and nbuf keep
# their vddl units (off with lp) on the right, so the vddl track runs on the right only.
set UL {{nbuf vddb} {nb1 vddb} {nb2 vddb} {nl vddb} {ncas vddb} {ncas vddb}}
set UR {{nbuf vddl} {nb1 vddl} {nb2 vddl} {nl vddb} {ncas vddb} {ncas vddb}}
# List each sub-array's strips (left to right) and finger width; ARR holds them left to right
set ARR {}
set k 0
foreach u $UL {
  incr k
  lassign $u o s
  lassign [stk $o $s] - - m wf
  use $o $s
  set STR(l$k) [list $o $o $m $s $s]; set WA(l$k) $wf
  set ARR [linsert $ARR 0 l$k]
}
lappend ARR c
lassign [stk pg vddb] - - m0 wf0
lassign [stk nwc vddb] - - m1 wf1
if {abs($wf0 - $wf1) > 1e-6} { error "layout: XP0 and XPWC differ in finger width ($wf0, $wf1): they share the centre's diffusion" }
set STR(c) [list pg pg $m0 vddb $m1 nwc nwc]; set WA(c) $wf0
use pg vddb; use nwc vddb
set k 0
foreach u $UR {
  incr k
  lassign $u o s
  lassign [stk $o $s] - - m wf
  use $o $s
  set STR(r$k) [list $s $s $m $o $o]; set WA(r$k) $wf
  lappend ARR r$k
  if {abs($WA(l$k) - $wf) > 1e-6} { error "layout: units l$k and r$k differ in finger width: the array would not be symmetric" }
}
foreach k $STK {
  lassign $k o s m wf n
  if {![info exists USE($o,$s)] || $USE($o,$s) != $n} { error "layout: the cell has $n finger(s) of $o on $s, the array draws [expr {[info exists USE($o,$s)] ? $USE($o,$s) : 0}]: redraw the arrangement" }
}
set nfing 0
foreach a $ARR { incr nfing [expr {[llength $STR($a)]-1}] }
puts "layout: kt_bias: mirror array at L = $LU: [llength $STK] stacks, [llength $ARR] sub-arrays, $nfing fingers (dummies included)"
foreach a $ARR { puts [format "layout: kt_bias: mirror sub-array %-3s %4.1f um fingers, strips %s" $a $WA($a) $STR($a)] }

# ================================================================ plan in x
set YS1 0.0; set YS2 2.4        ;# vss strip (the lower)
set YD1 2.9; set YD2 5.3        ;# vdd strip
set XVDD 1.0                    ;# the vdd column, P rail down to the vdd strip, at the left edge
set XR0 2.0                     ;# rows' rails start here
set R(N,net) vss; set R(P,net) vdd
set xna [rplan N $NA 2.5]
set xpa [rplan P $NP 2.5]
# Place the channel: port risers 2.5 um apart in the ports' order, the link columns between them
set PORTS {iref en lp hl eng vg ncas nl nb1 nb2 nbuf}
set LINKS {enb vx gb pg vddb vddl nwc}
set xc0 [expr {max($xna, $xpa) + 1.0}]
set k 0
foreach n $PORTS { set COL($n) [expr {$xc0 + 2.5*$k}]; incr k }
set k 0
foreach n $LINKS { set COL($n) [expr {$xc0 + 1.25 + 2.5*$k}]; incr k }
set CW(vddb) 1.2
set xc1 [expr {$xc0 + 2.5*([llength $PORTS]-1) + 1.0}]
# Plan row N's right part, the replica's resistor XRV and the ncas resistor XRC beside it
set xnb [rplan N $NB [expr {$xc1 + 0.5}]]
foreach r {xrv xrc} {
  lassign [spnets $S $r] a b body
  if {[spmodel $S $r] ne "sky130_fd_pr__res_high_po" || $body ne "vss"} { error "layout: $r is no res_high_po on vss" }
  lappend DONE $r
  set RS($r,w) [spval $S $r w]; set RS($r,l) [spval $S $r l]
}
set RS(xrv,cx) [expr {$xnb + 1.6 + 1.065}]
set RS(xrc,cx) [expr {$RS(xrv,cx) + 2*1.065 + 3.2}]
# Reserve the resistors' ends on the tracks (XRV: top vr, bottom vss; XRC: top ncas (metal2 out left to its column), bottom vg)
span N vr $RS(xrv,cx)
span N vg $RS(xrc,cx)
span N ncas [expr {$RS(xrc,cx) - 1.6}]
# Place the MIM XCD (top plate ncas, bottom plate vss), square, at the right end
lassign [spnets $S xcd] ca cb
if {$ca ne "ncas" || $cb ne "vss" || [spmodel $S xcd] ne "sky130_fd_pr__cap_mim_m3_1"} { error "layout: XCD is no MIM from ncas to vss" }
set Wm [spval $S xcd w]
expect $S xcd l $Wm
lappend DONE xcd
set xm [expr {$RS(xrc,cx) + 1.065 + 1.5 + ($Wm+1.86)/2.0}]
set ym [expr {$YD2 + 0.6 + $Wm/2.0 + 0.2}]
span N ncas [expr {$xm - $Wm/2.0 + 1.0}]

# Place the PMOS array right of the channel, sub-arrays left to right; ring centres 2.6 um
# apart beyond their guard rings (the left neighbour's ring tie, the right one's gate join).
# Mirror-image sub-arrays have the same fingers, so the array is symmetric about the centre's
# vddb strip.
set x [expr {$xc1 + 2.5}]
foreach a $ARR {
  set NFA($a) [expr {[llength $STR($a)]-1}]; set GXA($a) [gxf $LU $NFA($a)]
  set CXA($a) [expr {$x + $GXA($a)}]
  set x [expr {$CXA($a) + $GXA($a) + 2.6}]
}
set PA 0.48   ;# finger pitch of the alternating-pad generator at L = 0.15
# Choose each strip's stub: up (a middle net with more than one strip), down (a
# supply or an output), none (a middle net with one strip; a strip between dummies)
foreach a $ARR {
  set nf $NFA($a)
  for {set i 0} {$i <= $nf} {incr i} {
    set n [lindex $STR($a) $i]
    incr NSTR($n)
  }
}
foreach a $ARR {
  set nf $NFA($a)
  for {set i 0} {$i <= $nf} {incr i} {
    set n [lindex $STR($a) $i]
    set x [expr {$CXA($a) + ($i - $nf/2.0)*$PA}]
    set left [expr {$i > 0 && [lindex $STR($a) [expr {$i-1}]] ne $n}]
    set right [expr {$i < $nf && [lindex $STR($a) [expr {$i+1}]] ne $n}]
    set real [expr {$left || $right}]
    set mid [expr {[lsearch -index 2 $STK $n] >= 0}]
    if {!$real || ($mid && $NSTR($n) == 1)} { set dir none } elseif {$mid} { set dir up } else { set dir down }
    set DIR($a,$i) $dir
    if {$dir eq "down"} { span A $n $x } elseif {$dir eq "up"} { span U $n $x }
  }
  # reserve the gate join, left of the ring, on the pg track
  span A pg [expr {$CXA($a) - $GXA($a) - 0.8}]
}
# Extend each row's track of a channel net to its column
foreach n [concat $PORTS $LINKS] {
  set w [expr {[info exists CW($n)] ? $CW($n) : 0.4}]
  set rows {}
  foreach r {N P A} { if {[info exists SPAN($r,$n)]} { span $r $n $COL($n) $w; lappend rows $r } }
  if {[llength $rows] == 0} { error "layout: no track holds $n" }
  if {[lsearch $PORTS $n] < 0 && [llength $rows] < 2} { error "layout: link $n joins no two rows" }
  set CROWS($n) $rows
}

# ================================================================ draw
# Draw row N: the rail 0.9 um over the vdd strip; ncas on the lowest level, which runs on
# into the MIM's top plate
set gN [expr {max([gymax N], 0.0)}]
set yRN [expr {$YD2 + 0.9}]
rowup N [expr {$yRN + 0.9 + $gN}] vss $gN {ncas 0}
rowdraw N
set xN1 [expr {$xm - ($Wm+1.86)/2.0 - 0.3}]
hw m2 $XR0 $xN1 $R(N) 0.5
# Draw the resistors, in their guard rings on the rail
set topN [expr {$R(N,top) - 0.5}]
foreach r {xrv xrc} {
  set l $RS($r,l)
  set gyr [expr {$l/2.0 + 2.645}]
  set cy [expr {$R(N) + 0.9 + $gyr}]
  gen $r res_high_po_0p69 $RS($r,cx) $cy [list w $RS($r,w) wmax $RS($r,w) l $l nx 1 viagb 100]
  set RS($r,yt) [expr {$cy + $l/2.0 + 0.995}]
  set RS($r,yb) [expr {$cy - $l/2.0 - 0.995}]
  set RS($r,cy) $cy
  # ring to rail (a via1 pair: XRV's current returns this way)
  vw m1 $RS($r,cx) [expr {$cy-$G($r,gy)}] $R(N) 0.4
  pt m1 [expr {$RS($r,cx)-0.46}] [expr {$R(N)-0.19}] [expr {$RS($r,cx)+0.46}] [expr {$R(N)+0.19}]
  set RS($r,nv1) [varr via1 [expr {$RS($r,cx)-0.4}] [expr {$R(N)-0.13}] [expr {$RS($r,cx)+0.4}] [expr {$R(N)+0.13}]]
}
# Bring a resistor end onto metal2: a via1 pair along the end's metal1 (it carries the stack's
# current: one cut is 0.29 mA at most); returns the cut count
proc rend {x y} {
  pt m1 [expr {$x-0.46}] [expr {$y-0.19}] [expr {$x+0.46}] [expr {$y+0.19}]
  set n [varr via1 [expr {$x-0.4}] [expr {$y-0.13}] [expr {$x+0.4}] [expr {$y+0.13}]]
  pt m2 [expr {$x-0.46}] [expr {$y-0.27}] [expr {$x+0.46}] [expr {$y+0.27}]
  return $n
}
# Wire XRV: its bottom end on its ring (vss), its top end up to vr
set x $RS(xrv,cx)
vw m1 $x [expr {$RS(xrv,cy)-$G(xrv,gy)}] $RS(xrv,yb) 0.4
set NRV1 [rend $x $RS(xrv,yt)]
sq via2 $x $RS(xrv,yt) 0.4
sq m3 $x $RS(xrv,yt) 0.54
vw m3 $x $RS(xrv,yt) $T(N,vr) 0.4
sq via3 $x $T(N,vr) 0.4
# Wire XRC: its bottom end up to vg over the body, its top end on metal2 out to the left, then up
# or down to ncas
set x $RS(xrc,cx)
set NRC1b [rend $x $RS(xrc,yb)]
sq via2 $x $RS(xrc,yb) 0.4
sq m3 $x $RS(xrc,yb) 0.54
vw m3 $x $RS(xrc,yb) $T(N,vg) 0.4
sq via3 $x $T(N,vg) 0.4
set NRC1t [rend $x $RS(xrc,yt)]
set xo [expr {$x - 1.6}]
hw m2 $xo $x $RS(xrc,yt) 0.4
sq via2 $xo $RS(xrc,yt) 0.4
sq m2 $xo $RS(xrc,yt) 0.54
vw m3 $xo $RS(xrc,yt) $T(N,ncas) 0.4
sq via3 $xo $T(N,ncas) 0.4
# Draw the MIM: top plate on the ncas level, bottom plate down to the vss strip on metal3
mim xcd $Wm $xm $ym 0
lassign $G(xcd,top) tx1 ty1 tx2 ty2
if {$T(N,ncas) < $ty1 + 0.5 || $T(N,ncas) > $ty2 - 0.5} { error "layout: the ncas level misses the MIM's top plate" }
lassign $G(xcd,m3) mx1 my1 mx2 my2
pt m3 $mx1 [expr {$YS1+0.3}] $mx2 $my1
set nmv3 [varr via3 [expr {$mx1+0.3}] [expr {$YS1+0.4}] [expr {$mx2-0.3}] [expr {$YS2-0.4}]]

# Draw row P: the rail 0.8 um over row N's top track
set yRP [expr {$R(N,top) + 0.3}]
set gP [gymax P]
rowup P [expr {$yRP + 0.9 + $gP}] vdd $gP
rowdraw P

# Draw the PMOS array: its lower tracks (supplies, outputs, pg) from the P rail up, the
# fingers, the middle nets' tracks above
lassign [levels A] LVA LWA
set y [expr {$yRP + 0.75}]
for {set i 0} {$i < [llength $LWA]} {incr i} {
  set w [lindex $LWA $i]
  set YA($i) [expr {$y + $w/2.0}]
  set y [expr {$y + $w + 0.5}]
}
dict for {n i} $LVA { set T(A,$n) $YA($i); set TW(A,$n) [lindex $LWA $i] }
# (each sub-array's ring half-height: its finger width over two, 0.83; the rows of stubs clear the tallest)
set gyA 0.0; set gyA0 1e9
foreach a $ARR {
  set GYA($a) [expr {$WA($a)/2.0 + 0.83}]
  set gyA [expr {max($gyA, $GYA($a))}]; set gyA0 [expr {min($gyA0, $GYA($a))}]
}
set ydn [expr {$y + 0.3}]                     ;# via2 of the down stubs, over the lower tracks
set cyA [expr {$ydn + 0.6 + $gyA}]
set yup [expr {$cyA + $gyA + 0.6}]           ;# via2 of the up stubs
lassign [levels U] LVU LWU
set y [expr {$yup + 0.6}]
for {set i 0} {$i < [llength $LWU]} {incr i} {
  set w [lindex $LWU $i]
  set YU($i) [expr {$y + $w/2.0}]
  set y [expr {$y + $w + 0.5}]
}
dict for {n i} $LVU { set T(U,$n) $YU($i); set TW(U,$n) [lindex $LWU $i] }
set topA $y
foreach a $ARR {
  set nf $NFA($a)
  set hw2 [expr {$WA($a)/2.0}]
  mos $a pfet_01v8 $WA($a) $LU $nf $CXA($a) $cyA guard 1 viagr 100
  if {abs($G($a,gy) - $GYA($a)) > 1e-6 || abs($G($a,pitch) - $PA) > 1e-6} { error "layout: the array's generator ring or pitch moved ($a: $G($a,gy), $G($a,pitch))" }
  set gx $G($a,gx)
  # join every finger but the dummies to pg: top pads on a metal1 bar over the ring's top
  # side, bottom pads on one under its bottom side, the two joined left of the ring (the ring carries metal1
  # on its right side only)
  set top {}; set bot {}
  for {set j 0} {$j < $nf} {incr j} {
    if {[lindex $STR($a) $j] eq [lindex $STR($a) [expr {$j+1}]]} continue
    if {[padtop $a $j]} { lappend top $j } else { lappend bot $j }
  }
  set xj [expr {$CXA($a) - $gx - 0.8}]
  set yt [gbar $a 1 $top [expr {$xj-0.2}] [expr {[fx $a [lindex $top end]]+0.145}] 0.6 0.44]
  set yb [gbar $a 0 $bot [expr {$xj-0.2}] [expr {[fx $a [lindex $bot end]]+0.145}] 0.6 0.44]
  vw m1 $xj [expr {$ydn-0.22}] $yt 0.4
  stack $xj $ydn 1 3
  vw m3 $xj $ydn $T(A,pg) 0.4
  sq via3 $xj $T(A,pg) 0.4
  # tie the ring (right side) to the P rail on metal2
  set xr [expr {$CXA($a) + $gx}]
  ringv1 $xr $cyA
  set xt [expr {$xr + 0.6}]
  hw m2 [expr {$xr-0.13}] [expr {$xt+0.2}] $cyA 0.4
  vw m2 $xt $yRP $cyA 0.4
  # tie each dummy finger's gate pad and strips on metal1 (shorted, dropped by LVS)
  set yt0 [ytop $a]; set yb0 [ybot $a]
  for {set j 0} {$j < $nf} {incr j} {
    if {[lindex $STR($a) $j] ne [lindex $STR($a) [expr {$j+1}]]} continue
    set x1 [expr {[sx $a $j]-0.115}]; set x2 [expr {[sx $a [expr {$j+1}]]+0.115}]
    if {[padtop $a $j]} { pt m1 $x1 [expr {$yt0-0.1}] $x2 [expr {$yt0+0.39}] } else { pt m1 $x1 [expr {$yb0-0.39}] $x2 [expr {$yb0+0.1}] }
  }
  # take each strip's stub up or down to its track
  for {set i 0} {$i <= $nf} {incr i} {
    set n [lindex $STR($a) $i]
    set x [sx $a $i]
    switch $DIR($a,$i) {
      down {
        sv1 $a $i [expr {$cyA-$hw2+0.06}] [expr {$cyA-0.1}]
        vw m2 $x [expr {$ydn-0.27}] [expr {$cyA-0.04}] 0.32
        sq via2 $x $ydn 0.4
        sq m2 $x $ydn 0.54
        vw m3 $x $T(A,$n) $ydn 0.4
        sq via3 $x $T(A,$n) 0.4
      }
      up {
        sv1 $a $i [expr {$cyA+0.1}] [expr {$cyA+$hw2-0.06}]
        vw m2 $x [expr {$cyA+0.04}] [expr {$yup+0.27}] 0.32
        sq via2 $x $yup 0.4
        sq m2 $x $yup 0.54
        vw m3 $x $yup $T(U,$n) 0.4
        sq via3 $x $T(U,$n) 0.4
      }
    }
  }
}
# Join the sub-arrays' n-wells in one (their wells would stand closer than the well spacing)
set a0 [lindex $ARR 0]; set a1 [lindex $ARR end]
pt nwell [expr {$CXA($a0)-$GXA($a0)-0.3}] [expr {$cyA-$gyA0-0.3}] [expr {$CXA($a1)+$GXA($a1)+0.3}] [expr {$cyA+$gyA0+0.3}]
# Draw the array's tracks
foreach r {A U} {
  foreach k [array names SPAN "$r,*"] {
    set n [lindex [split $k ,] 1]
    lassign $SPAN($k) a b
    hw m4 $a $b $T($r,$n) $TW($r,$n)
  }
}
# Draw the P rail under the P row, the channel and the array
set xP1 [expr {$CXA($a1) + $GXA($a1) + 1.2}]
hw m2 $XR0 $xP1 $R(P) 0.5
# Check that the array's tracks stay below row P's in the channel
set amax -1e9; set pmin 1e9
foreach k [array names T "A,*"] { set amax [expr {max($amax, $T($k) + $TW($k)/2.0)}] }
foreach k [array names T "P,*"] { if {![string match "P,L*" $k]} { set pmin [expr {min($pmin, $T($k) - $TW($k)/2.0)}] } }
if {$amax + 0.5 > $pmin} { error "layout: the array's tracks (to $amax) reach row P's (from $pmin) in the channel" }

# Draw the channel: each column on metal3 from its net's lowest track to its highest, via3 on
# each; a port's column on up to the port stub (metal4) on the top edge
set YPORT [expr {max($topA, $R(P,top)) + 0.3}]
set YTOP [expr {$YPORT + 1.2}]
foreach n [concat $PORTS $LINKS] {
  set w [expr {[info exists CW($n)] ? $CW($n) : 0.4}]
  set ys {}
  foreach r $CROWS($n) { lappend ys $T($r,$n) }
  set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
  set isport [expr {[lsearch $PORTS $n] >= 0}]
  set yhi [expr {$isport ? $YPORT + 0.2 : [tcl::mathfunc::max {*}$ys] + 0.2}]
  set x $COL($n)
  vw m3 $x $ylo $yhi $w
  foreach r $CROWS($n) {
    if {$w > 0.4} {
      set hy [expr {$TW($r,$n)/2.0 - 0.07}]
      set NCV($n,$r) [varr via3 [expr {$x-$w/2.0+0.07}] [expr {$T($r,$n)-$hy}] [expr {$x+$w/2.0-0.07}] [expr {$T($r,$n)+$hy}]]
    } else { sq via3 $x $T($r,$n) 0.4; set NCV($n,$r) 1 }
  }
  if {$isport} {
    sq via3 $x $YPORT 0.4
    vw m4 $x [expr {$YPORT-0.3}] $YTOP 0.6
    pin $n m4 [expr {$x-0.3}] [expr {$YTOP-0.6}] [expr {$x+0.3}] $YTOP
  }
}

# Draw the supplies: the vss strip (the lower) and the vdd strip along the bottom edge, the
# block's width; the P rail down to the vdd strip at the left edge; row N's rail down to the
# vss strip beside each source on vss (metal3 across the vdd strip)
hw m2 [expr {$XVDD-0.5}] $XR0 $R(P) 0.5
pt m2 [expr {$XVDD-0.5}] [expr {$R(P)-0.6}] [expr {$XVDD+0.5}] [expr {$R(P)+0.6}]
set nvd2 [varr via2 [expr {$XVDD-0.4}] [expr {$R(P)-0.5}] [expr {$XVDD+0.4}] [expr {$R(P)+0.5}]]
vw m3 $XVDD [expr {$YD1+0.2}] [expr {$R(P)+0.6}] 1.0
set nvd3 [varr via3 [expr {$XVDD-0.43}] [expr {$YD1+0.3}] [expr {$XVDD+0.43}] [expr {$YD2-0.3}]]
# drop row N's rail to the vss strip at x: metal2 pad, via2, metal3 across the vdd strip, via3
proc drop {name x} {
  global R YS1 YS2 DROP
  pt m2 [expr {$x-0.6}] [expr {$R(N)-0.5}] [expr {$x+0.6}] [expr {$R(N)+0.5}]
  set DROP($name,2) [varr via2 [expr {$x-0.5}] [expr {$R(N)-0.4}] [expr {$x+0.5}] [expr {$R(N)+0.4}]]
  vw m3 $x [expr {$YS1+0.3}] [expr {$R(N)+0.5}] 1.2
  set DROP($name,3) [varr via3 [expr {$x-0.53}] [expr {$YS1+0.4}] [expr {$x+0.53}] [expr {$YS2-0.4}]]
  set DROP($name,x) $x
}
foreach p $PL(N) {
  lassign $p name type wf l nf cx g sn dn sw
  set gx [gxf $l $nf]
  foreach net [list $sn $dn] x [list [expr {$cx-$gx-0.5-$sw/2.0}] [expr {$cx+$gx+0.5+$sw/2.0}]] {
    if {$net eq "vss"} { drop $name $x; set DROP($name,cy) $R(N,cy) }
  }
}
foreach r {xrv xrc} { drop $r $RS($r,cx) }

# ================================================================ densities and budgets
# Check the current density at ff_hot (kit's technology LEF; IDD, ISTK, ILINE above)
jw "vss strip" m4 [expr {$YS2-$YS1}] $IDD
jw "vdd strip" m4 [expr {$YD2-$YD1}] $IDD
jw "vdd column (left edge)" m3 1.0 $IDD
jv "vdd column onto the strip" via3 $nvd3 $IDD
jv "vdd column onto the P rail" via2 $nvd2 $IDD
jw "P rail" m2 0.5 $IDD
jw "XPEN source stub to the rail" m2 0.4 $IDD
set wpen [lindex [lindex $PL(P) [lsearch -index 0 $PL(P) xpen]] 2]
set nv1pen [ncuts via1 0.26 [expr {$wpen/2.0-0.24}]]
jv "XPEN strip via1 (half the current)" via1 $nv1pen [expr {$IDD/2.0}]
jv "XPEN drain stub via2" via2 $G(xpen,d,n2) $IDD
jw "XPEN drain stub" m3 1.0 $IDD
jv "XPEN drain stub via3" via3 $G(xpen,d,n3) $IDD
jw "vddb track, row P" m4 $TW(P,vddb) $IDD
jv "vddb column onto row P's track" via3 $NCV(vddb,P) $IDD
jw "vddb column" m3 $CW(vddb) $IDD
jv "vddb column onto the array's track" via3 $NCV(vddb,A) $IDD
jw "vddb track, array" m4 $TW(A,vddb) $IDD
jv "XLP stubs via2" via2 [expr {min($G(xlp,s,n2), $G(xlp,d,n2))}] $IVDDL
jv "XLP stubs via3" via3 [expr {min($G(xlp,s,n3), $G(xlp,d,n3))}] $IVDDL
jw "vddl track" m4 $TW(P,vddl) $IVDDL
jv "vddl column via3" via3 1 $IVDDL
# (each strip of the array: the centre's vddb strip carries two units, XP0 and XPWC, every other
#  strip one unit; a unit carries its finger width's share of IDD)
set imax 0.0
foreach a $ARR {
  set iu [expr {($a eq "c" ? 2 : 1)*$WA($a)*$IUM}]
  set imax [expr {max($imax, $iu)}]
  jv [format "array strip via1 (%s, %.0f um fingers)" $a $WA($a)] via1 [ncuts via1 0.26 [expr {$WA($a)/2.0-0.16}]] $iu
}
jv "array strip via2, via3 (the most a strip carries)" via2 1 $imax
jw "ncas track, array" m4 $TW(A,ncas) $ISTK
jv "ncas column via3" via3 1 $ISTK
jw "ncas column" m3 0.4 $ISTK
jw "ncas track, row N" m4 $TW(N,ncas) $ISTK
jv "XRC ends via1" via1 [expr {min($NRC1t, $NRC1b)}] $ISTK
jv "XRC, XRV ends via2, via3" via2 1 $ISTK
jv "XRV top via1" via1 $NRV1 $ISTK
jv "XRV ring to the rail via1" via1 $RS(xrv,nv1) $ISTK
jv "XMR stubs via2, via3" via2 1 $ISTK
jv "a vss drop via2" via2 [expr {min($DROP(xmb1,2), $DROP(xrv,2))}] $ISTK
jv "a vss drop via3" via3 [expr {min($DROP(xmb1,3), $DROP(xrv,3))}] $ISTK
jw "row N rail" m2 0.5 $ISTK

# Sum the budgeted paths (drawn geometry, kit sheet and cut values; the devices' own contacts are
# the generator's and not counted)
# Budget the mirror's supply bus: the copies' sources against the diode's. The whole mirror current
# (IDD at most) through 1 ohm is 0.5 mV, about 0.6 % of a copy's current (gm/Id about 12/V
# at L = 0.15, 5 uA/um, estimate): a third of the 2 % that a line may miss its schematic by
# (architecture, "The drawn core"). The bus's current falls off along it, so the drop is less.
set xd0 [sx c 3]
set far 0.0
foreach a $ARR { for {set i 0} {$i <= $NFA($a)} {incr i} { if {[lindex $STR($a) $i] eq "vddb" && $DIR($a,$i) eq "down"} { set far [expr {max($far, abs([sx $a $i]-$xd0))}] } } }
budget "vddb bus, the diode's source to the farthest copy's" [rs m4 $far $TW(A,vddb)] 1.0
# Budget the supply path, vdd strip to the diode's source, XPEN itself not counted: common to every
# copy (no ratio error), it costs the copies headroom only: 10 ohm at IDD is 5 mV, a twelfth
# of the 60 mV that XPEN is sized to drop (cell comments)
# (XPEN's source stub: the rail to the middle of its source band, the lower half of the strips)
lassign [lindex $PL(P) [lsearch -index 0 $PL(P) xpen]] - - wpen lpen nfpen cxpen - - - swpen
set xsp [expr {$cxpen - [gxf $lpen $nfpen] - 0.5 - $swpen/2.0}]
set Rsup [expr {[rv via3 $nvd3] + [rs m3 [expr {$R(P)-($YD1+$YD2)/2.0}] 1.0] + [rv via2 $nvd2] \
  + [rs m2 [expr {$xsp-$XVDD}] 0.5] + [rs m2 [expr {$R(P,cy)-$wpen/4.0-$R(P)}] 0.4] \
  + [rv via2 $G(xpen,d,n2)] + [rs m3 $G(xpen,d,l3) 1.0] + [rv via3 $G(xpen,d,n3)] \
  + [rs m4 [expr {$COL(vddb)-$G(xpen,d,x)}] $TW(P,vddb)] + [rv via3 $NCV(vddb,P)] \
  + [rs m3 [expr {$T(P,vddb)-$T(A,vddb)}] $CW(vddb)] + [rv via3 $NCV(vddb,A)] \
  + [rs m4 [expr {$xd0-$COL(vddb)}] $TW(A,vddb)]}]
budget "vdd strip to the mirror's supply, XPEN not counted" $Rsup 10.0
# Budget each line diode's source (and the reference's footers) to the vss strip: its stub to the
# rail, the drop beside it. 5 ohm at a line's 40 uA (tt) is 0.2 mV, about 0.25 % of its current
# (gm/Id about 12/V at 20 uA/um, L = 0.25, estimate): an eighth of the line's 2 %
foreach d {xmb1 xmb2 xml xmbb xf0 xf1 xmwc} {
  set Rd [expr {[rs m2 [expr {$R(N,cy)-$R(N)}] 0.4] + [rv via2 $DROP($d,2)] \
    + [rs m3 [expr {$R(N)-($YS1+$YS2)/2.0}] 1.2] + [rv via3 $DROP($d,3)]}]
  budget "$d source to the vss strip" $Rd 5.0
}

# ================================================================ checks, ports, write
# Check that every device of the cell is drawn; draw the supply strips; print the box and ports
foreach d $SP($S) { if {[lsearch $DONE $d] < 0} { error "layout: $d in $S is not drawn by this script" } }
select top cell
set bb [box values]
set XW [expr {[lindex $bb 2]/200.0 + 0.3}]
pt m4 0 $YS1 $XW $YS2
pt m4 0 $YD1 $XW $YD2
pin vss m4 0 $YS1 $XW $YS2
pin vdd m4 0 $YD1 $XW $YD2
select top cell
set bb [box values]
set bb [lmap v $bb {expr {$v/200.0}}]
puts [format "layout: kt_bias bounding box (%.2f, %.2f) to (%.2f, %.2f) um: %.2f um wide, %.2f um tall" {*}$bb [expr {[lindex $bb 2]-[lindex $bb 0]}] [expr {[lindex $bb 3]-[lindex $bb 1]}]]
puts [format "layout: port vss metal4 strip y %.2f to %.2f, x 0 to %.2f" $YS1 $YS2 $XW]
puts [format "layout: port vdd metal4 strip y %.2f to %.2f, x 0 to %.2f" $YD1 $YD2 $XW]
foreach n $PORTS { puts [format "layout: port %-4s metal4 stub 0.6 um wide, x %.2f, y %.2f to %.2f (top edge)" $n $COL($n) [expr {$YPORT-0.3}] $YTOP] }
if {abs([lindex $bb 3] - $YTOP) > 1e-6} { error "layout: the port stubs do not end on the top edge ([lindex $bb 3] against $YTOP)" }
if {[lindex $bb 2] - [lindex $bb 0] > 220.0} { error "layout: the block is over 220 um wide" }
if {[lindex $bb 3] - [lindex $bb 1] > 70.0} { error "layout: the block is over 70 um tall" }

# Write the GDS
writegds $CELL
} err]} {
  puts stderr "layout: FAILED: $err"
  puts stderr $::errorInfo
  exit 1
}
quit -noprompt
