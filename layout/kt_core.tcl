# kt_core layout: kowtune less its coils

if {[catch {
source layout/kt_lib.tcl
drc off
units internal
snap internal

# ================================================================ the leaves
# Read each drawn leaf's GDS (make layout draws them first), then note its outline and its
# ports in its own coordinates (um): L(cell,box) = {x1 y1 x2 y2}, L(cell,port) = {x y}.
set LEAVES {kt_stage1 kt_stage2 kt_atten kt_bias kt_buffer}
foreach c $LEAVES {
  if {![file exists build/gds/$c.gds]} { error "build/gds/$c.gds missing: make layout draws the leaves first" }
  gds read build/gds/$c.gds
}
proc um {v} { expr {$v/200.0} }
proc leaf {cell ports} {
  global L
  load $cell
  select top cell
  set b [box values]
  set L($cell,box) [list [um [lindex $b 0]] [um [lindex $b 1]] [um [lindex $b 2]] [um [lindex $b 3]]]
  foreach p $ports {
    if {[catch {findlabel $p}]} { error "$cell has no port label $p" }
    set b [box values]
    set L($cell,$p) [list [um [expr {([lindex $b 0]+[lindex $b 2])/2.0}]] [um [expr {([lindex $b 1]+[lindex $b 3])/2.0}]]]
  }
  select clear
}
set SPORTS {vss vdd vg nb nl ncas en iq t0 t1 t2 tp tn inp inn}
leaf kt_stage1 $SPORTS
leaf kt_stage2 $SPORTS
leaf kt_atten {inp inn hl vdd vss}
leaf kt_bias {vss vdd iref en lp hl eng vg ncas nl nb1 nb2 nbuf}
leaf kt_buffer {vss vdd en nbuf inp inn outp outn}

# ================================================================ placement
# P(inst) = {cell cx cy mirror}: the leaf's outline centred at (cx, cy); mirror 1 flips it
# left-right. pp inst port: the port's position in the core.
proc place {inst cell cx cy mirror} {
  global P
  box values 0 0 0 0
  getcell $cell
  identify $inst
  if {$mirror} { select cell $inst; sideways; select clear }
  placec $inst $cx $cy
  set P($inst) [list $cell $cx $cy $mirror]
}
proc pp {inst port} {
  global P L
  lassign $P($inst) cell cx cy m
  lassign $L($cell,box) x1 y1 x2 y2
  lassign $L($cell,$port) x y
  set dx [expr {$x - ($x1+$x2)/2.0}]; set dy [expr {$y - ($y1+$y2)/2.0}]
  if {$m} { set dx [expr {-$dx}] }
  list [expr {$cx+$dx}] [expr {$cy+$dy}]
}
proc px {inst port} { lindex [pp $inst $port] 0 }
proc py {inst port} { lindex [pp $inst $port] 1 }
proc bw {cell} { global L; lassign $L($cell,box) x1 y1 x2 y2; expr {$x2-$x1} }
proc bh {cell} { global L; lassign $L($cell,box) x1 y1 x2 y2; expr {$y2-$y1} }

load kt_core

# ---- the floorplan (um; y = 0 the bottom edge, x = 0 stage 1's axis), bottom to top:
#   vss band along the bottom edge (metal4 and metal5), the input pins under kt_atten
#   kt_atten, stage 1 on it (both mirrored, so that stage 1's port edge faces the gap)
#   kt_bias under stage 2 and the buffer, its lines in a bus above it (metal3 across,
#   metal4 up and down the columns), tank 1's lines under stage 2 to its inputs
#   the gap between the stages: stage 1's columns, the vss strap, tank 1's two lines down,
#   stage 2's columns, the pin columns
#   stage 2, the buffer (mirrored) beside its top; the coil ports and outputs on the top
#   edge, the vdd band along it
set YB 8.0                                   ;# vss band height
set WT 10.0                                  ;# tank lines, metal5: <= 2 ohm a side
set PC 1.2                                   ;# column and bus pitch (0.4 um lines)
set ha [bh kt_atten]; set hk [bh kt_bias]; set hs1 [bh kt_stage1]; set hs2 [bh kt_stage2]
set Y1b [expr {$YB + 2.0 + $ha + 2.0}]       ;# stage 1's bottom, 2 um over kt_atten (its metal3 off stage 1's MIMs)
set Y1t [expr {$Y1b + $hs1}]
# the gap, left to right
set C1 {vdd vg nb1 nl ncas eng iq1 t1_0 t1_1 t1_2 hl_a vdd_a}
set x [expr {54.0 + 2.5}]                   ;# clear of the port stubs' via pads
foreach n $C1 { set XC1($n) $x; set x [expr {$x + $PC}] }
set XS1 [expr {$x + 1.5}]; set WS 8.0       ;# the vss strap
set xg2 [expr {$XS1 + $WS + 2.0 + $WT/2.0}] ;# tn1 down
set xg1 [expr {$xg2 + $WT + 3.0}]            ;# tp1 down
set C2 {vdd vg nb2 nl ncas eng iq2 t2_0 t2_1 t2_2 en lp hl iref}
set x [expr {$xg1 + $WT/2.0 + 2.5}]
foreach n $C2 { set XC2($n) $x; set x [expr {$x + $PC}] }
set X2 [expr {$x + 1.5 + 54.0}]              ;# stage 2's axis
# kt_bias and its bus; tank 1's two lines under stage 2
set Xk0 [expr {$X2 - 50.0}]                  ;# kt_bias's left edge
set Yk1 [expr {$YB + 2.0 + $hk}]             ;# kt_bias's top
set BUS {vdd iref en lp hl eng vg ncas nl nb1 nb2 nbuf}
set y [expr {$Yk1 + 2.0}]
foreach n $BUS { set YBUS($n) $y; set y [expr {$y + $PC}] }
set Yb2 [expr {$y + 1.5 + $WT/2.0}]          ;# tn1 across
set Yb1 [expr {$Yb2 + $WT + 3.0}]            ;# tp1 across
set Y2b [expr {$Yb1 + $WT/2.0 + 3.0}]        ;# stage 2's bottom
set Y2t [expr {$Y2b + $hs2}]
puts [format "layout: kt_core: stage 1 axis 0, bottom %.1f; stage 2 axis %.1f, bottom %.1f; kt_bias at x %.1f" $Y1b $X2 $Y2b $Xk0]

# ---- place the leaves
place XA kt_atten 0 [expr {$YB + 2.0 + $ha/2.0}] 1
place XS1 kt_stage1 0 [expr {$Y1b + $hs1/2.0}] 1
place XS2 kt_stage2 $X2 [expr {$Y2b + $hs2/2.0}] 0
place XB kt_bias [expr {$Xk0 + [bw kt_bias]/2.0}] [expr {$YB + 2.0 + $hk/2.0}] 0
set Xb0 [expr {$X2 + 54.0 + 6.0}]            ;# the buffer's left edge
set YBt [expr {$Y2t - 3.0}]                  ;# the buffer's top edge, under tank 2's lines
place XO kt_buffer [expr {$Xb0 + [bw kt_buffer]/2.0}] [expr {$YBt - [bh kt_buffer]/2.0}] 1
set Xr1 [expr {max($Xk0 + [bw kt_bias], $Xb0 + [bw kt_buffer]) + 3.0}]   ;# vss strap (metal4)
set Xr2 [expr {$Xr1 + 9.0}]                                               ;# vdd strap (metal5)
set XL -62.0                                 ;# the core's left edge
set XR [expr {$Xr2 + 7.0}]                   ;# the core's right edge
# tank lines over the stages' tops, the vdd band along the top edge
set Yh2 [expr {$Y1t + 3.0 + $WT/2.0}]; set Yh1 [expr {$Yh2 + $WT + 3.0}]     ;# tn1, tp1
set Yg2 [expr {$Y2t + 3.0 + $WT/2.0}]; set Yg1 [expr {$Yg2 + $WT + 3.0}]     ;# tn2, tp2
set XT 46.5                                  ;# a stage's tank strip centre (|x| 41.5 to 51.5)
set DC 2.0                                   ;# metal5 clearance, over its 1.6 um rule
set ee [expr {$WT/2.0 + $DC + 3.0}]          ;# a dip's half length
# ---- balance: the longer line of each tank pair (tn1 runs over stage 1, tp2 over stage 2)
#      against a metal5 plate on the shorter one, sized from Magic's metal5 values (typical
#      style: 6.32 aF/um2 to the substrate, 38.85 aF/um of edge); each pair's wiring is then
#      checked from the extraction within 3 % (make layout, layout/isolation.py)
set CA 6.32e-3; set CP 38.85e-3              ;# fF/um2, fF/um
set xtp1 $XT; set xtn1 [expr {-$XT}]         ;# stage 1 mirrored: tp1 at the gap
set xtp2 [expr {$X2-$XT}]; set xtn2 [expr {$X2+$XT}]
set xin2p [px XS2 inp]; set xin2n [px XS2 inn]
set xbp [px XO inp]; set xbn [px XO inn]
set yr [expr {$Y2b - 3.0 - $WT/2.0}]         ;# the risers' top
set B(tp1) [expr {($xin2p - $xtp1) + ($Yh1 - $Yb1) + ($yr - $Yb1)}]
set B(tn1) [expr {($xin2n - $xtn1) + ($Yh2 - $Yb2) + ($yr - $Yb2)}]
set B(tp2) [expr {($xbp - $xtp2) + ($Yg1 - $YBt)}]
set B(tn2) [expr {($xbn - $xtn2) + ($Yg2 - $YBt)}]
set WP 70.0                                  ;# the plates' width, between the coil stubs
proc plateh {dl} {
  global CA CP WT WP
  if {$dl < 0} { error "layout: the balance plate would go on the longer line ($dl um)" }
  expr {$dl*($CA*$WT + 2*$CP) / ($CA*$WP + 2*$CP)}
}
# trims (um of plate height), from the core's C-only extraction (make layout's symmetry
# figures) with the model's plates: tn1 was 6.8 fF heavier than tp1 and tn2 7.3 fF heavier
# than tp2; each stage alone has tn 2.6-3.1 fF heavier than tp (signoff extract, C only),
# and the model leaves tp2's long line about 4.7 fF light of its extracted value
set TRIM1 13.0; set TRIM2 -14.0
set HP1 [expr {[plateh [expr {$B(tn1) - $B(tp1)}]] + $TRIM1}]
set HP2 [expr {[plateh [expr {$B(tp2) - $B(tn2)}]] + $TRIM2}]
set YT [expr {max($Yg1 + $ee + $HP2, $Yh2 + $WT/2.0 + $DC + $HP1) + $DC + 5.0}]   ;# the top edge
puts [format "layout: kt_core: tank lines, the part not shared: tp1 %.0f, tn1 %.0f, tp2 %.0f, tn2 %.0f um; balance plates %.0f x %.1f um on tp1, %.0f x %.1f um on tn2" \
  $B(tp1) $B(tn1) $B(tp2) $B(tn2) $WP $HP1 $WP $HP2]

# ================================================================ wiring helpers
# via stack with pads (kt_lib stack), a column (metal4) and a bus line (metal3), 0.4 wide
proc col {x y1 y2} { vw m4 $x $y1 $y2 0.4 }
proc busl {x1 x2 y} { hw m3 $x1 $x2 $y 0.4 }
# via arrays joining two metal rects that overlap in (x1 y1 x2 y2): via3 or via4
proc v34 {v x1 y1 x2 y2} {
  set d [expr {$v eq "via4" ? 0.4 : 0.1}]
  varr $v [expr {$x1+$d}] [expr {$y1+$d}] [expr {$x2-$d}] [expr {$y2-$d}]
}
# a stage port on its port edge (dir +1: the edge faces +x) out to a column at xc:
# metal4 ports through metal3, metal2 ports (vdd, vg) on metal2 with a 1.2 um jog up, so
# that their via pads clear the vss stub below them
proc sport {inst port xc dir} {
  lassign [pp $inst $port] x y
  set xe [expr {$x + $dir*1.3}]
  if {$port in {vdd vg}} {
    hw m2 $x [expr {$xe + 0.2*$dir}] $y 0.4
    set y2 [expr {$y + 1.2}]
    vw m2 $xe [expr {$y - 0.2}] [expr {$y2 + 0.2}] 0.4
    hw m2 [expr {$xe - 0.2*$dir}] $xc $y2 0.4
    stack $xc $y2 2 4
    return $y2
  }
  hw m4 $x $xe $y 0.4
  stack $xe $y 3 4
  busl $xe $xc $y
  stack $xc $y 3 4
  return $y
}
# a bottom-edge pin from a column at (x, y) down: metal4 to just over the band, metal3 under it
proc bpin {name x y} {
  global YB
  col $x [expr {$YB + 1.0}] $y
  stack $x [expr {$YB + 1.0}] 3 4
  vw m3 $x 0 [expr {$YB + 1.0}] 0.4
  pin $name m3 [expr {$x-0.2}] 0 [expr {$x+0.2}] 0.4
}

# ================================================================ supplies
# ---- vss band along the bottom edge (metal4 and metal5 joined by via4), its port under the strap
pt m4 $XL 0 $XR $YB
pt m5 $XL 0 $XR $YB
set nvband [v34 via4 $XL 0 $XR $YB]
pin vss m5 [expr {$XS1+1.0}] 1.0 [expr {$XS1+$WS-1.0}] [expr {$YB-1.0}]
# ---- vdd band along the top edge (metal4), its port at the left end
pt m4 $XL [expr {$YT-5.0}] $XR $YT
pin vdd m4 [expr {$XL+0.5}] [expr {$YT-4.5}] [expr {$XL+2.5}] [expr {$YT-0.5}]
# ---- stage 1's vss ends: its left end by a strap down the left edge, its right end (the
#      port edge) by a metal3 stub under the columns to the strap in the gap
lassign [pp XS1 vss] x yv1
set xv1l -54.0; set xv1 54.0                  ;# stage 1's outline edges
pt m4 [expr {$XL+0.5}] 0 -55.0 [expr {$yv1+2.0}]
pt m5 [expr {$XL+0.5}] 0 -55.0 [expr {$yv1+2.0}]
set nv1l [v34 via4 [expr {$XL+0.5}] $YB -55.0 [expr {$yv1+2.0}]]
pt m4 -55.5 [expr {$yv1-2.0}] [expr {$xv1l+0.3}] [expr {$yv1+2.0}]
# ---- the vss strap in the gap (metal4 and metal5), from the band up to stage 2's vss port
lassign [pp XS2 vss] x yv2
set xv2l [expr {$X2 - 54.0}]                  ;# stage 2's left edge
set ys2 [expr {$yv2 + 2.0}]
pt m4 $XS1 0 [expr {$XS1+$WS}] $ys2
pt m5 $XS1 0 [expr {$XS1+$WS}] $ys2
set nvs [v34 via4 $XS1 $YB [expr {$XS1+$WS}] $ys2]
# stubs (metal3, 12 um tall: the port's 4 um band and 8 um below it) and their via3 arrays
pt m3 [expr {$xv1-0.3}] [expr {$yv1-10.0}] [expr {$XS1+$WS}] [expr {$yv1+2.0}]
set nvs1 [v34 via3 $XS1 [expr {$yv1-10.0}] [expr {$XS1+$WS}] [expr {$yv1+2.0}]]
pt m3 $XS1 [expr {$yv2-10.0}] [expr {$xv2l+0.3}] [expr {$yv2+2.0}]
set nvs2 [v34 via3 $XS1 [expr {$yv2-10.0}] [expr {$XS1+$WS}] [expr {$yv2+2.0}]]
# ---- kt_bias's vss strip onto the band, its vdd strip to the vdd strap (metal5)
lassign [pp XB vss] x yk
pt m4 $Xk0 [expr {$YB-0.5}] [expr {$Xk0+[bw kt_bias]}] [expr {$yk+0.3}]
lassign [pp XB vdd] x ykd
set xke [expr {$Xk0+[bw kt_bias]}]
pt m4 [expr {$xke-4.0}] [expr {$ykd-1.2}] [expr {$xke+1.0}] [expr {$ykd+1.2}]
pt m5 [expr {$xke-4.0}] [expr {$ykd-1.2}] [expr {$Xr2+6.0}] [expr {$ykd+1.2}]
set nvkd [v34 via4 [expr {$xke-4.0}] [expr {$ykd-1.2}] [expr {$xke+1.0}] [expr {$ykd+1.2}]]
# ---- the buffer's vss strip to the vss strap (metal4), its vdd strip to the vdd strap (metal5)
set Yob [expr {$YBt - [bh kt_buffer]}]
set xbe [expr {$Xb0 + [bw kt_buffer]}]
lassign [pp XO vss] x yov
lassign [pp XO vdd] x yod
pt m4 [expr {$xbe-1.0}] [expr {$yov-1.2}] [expr {$Xr1+6.0}] [expr {$yov+1.2}]
pt m4 $Xr1 0 [expr {$Xr1+6.0}] [expr {$yov+1.2}]
pt m4 [expr {$xbe-4.0}] [expr {$yod-1.2}] [expr {$xbe+1.5}] [expr {$yod+1.2}]
pt m5 [expr {$xbe-4.0}] [expr {$yod-1.2}] [expr {$Xr2+6.0}] [expr {$yod+1.2}]
set nvod [v34 via4 [expr {$xbe-4.0}] [expr {$yod-1.2}] [expr {$xbe+1.5}] [expr {$yod+1.2}]]
# ---- the vdd strap (metal5) from the top band down to kt_bias's vdd strip
pt m5 $Xr2 [expr {$ykd-0.8}] [expr {$Xr2+6.0}] $YT
set nvtop [v34 via4 $Xr2 [expr {$YT-5.0}] [expr {$Xr2+6.0}] $YT]

# ================================================================ the bus and the columns
# Each line of kt_bias rises from its port (metal4) to its own bus track (metal3), which
# runs to every column that takes it; a column (metal4) climbs to its port. The stages'
# control lines (iq, t0-t2) and the pins en lp hl iref go down their columns to the
# bottom edge.
array set SMAP {vdd vdd vg vg nb1 nb nb2 nb nl nl ncas ncas eng en iq1 iq iq2 iq t1_0 t0 t1_1 t1 t1_2 t2 t2_0 t0 t2_1 t1 t2_2 t2}
# the stage ports: stub out to the column, and the column's top
foreach n $C1 { if {[info exists SMAP($n)]} { set YP1($n) [sport XS1 $SMAP($n) $XC1($n) 1] } }
foreach n $C2 { if {[info exists SMAP($n)]} { set YP2($n) [sport XS2 $SMAP($n) $XC2($n) -1] } }
# the control pins straight down
foreach n {iq1 t1_0 t1_1 t1_2} { bpin $n $XC1($n) $YP1($n) }
foreach n {iq2 t2_0 t2_1 t2_2} { bpin $n $XC2($n) $YP2($n) }
# each bus line: its x stops (kt_bias's port, columns), metal3 across, a via stack at each
set KX {}
foreach n $BUS {
  set ybn $YBUS($n)
  set xs {}
  if {$n ne "vdd"} {
    set xk [px XB $n]
    col $xk [expr {$Yk1 - 0.3}] $ybn
    lappend xs $xk
    lappend KX $xk
  }
  if {[info exists XC1($n)]} { lappend xs $XC1($n); col $XC1($n) $ybn $YP1($n) }
  if {[info exists XC2($n)]} {
    lappend xs $XC2($n)
    if {[info exists YP2($n)]} { col $XC2($n) $ybn $YP2($n) } else { bpin $n $XC2($n) $ybn }
  }
  if {$n in {en nbuf}} {
    lassign [pp XO $n] xo yo
    lappend xs $xo
    col $xo $ybn [expr {$yo + 0.2}]
    set XBC($n) $xo
  }
  if {$n eq "vdd"} {
    lappend xs $XC1(vdd_a) [expr {$Xr2 + 3.0}]
    stack [expr {$Xr2 + 3.0}] $ybn 3 5
  }
  if {$n eq "hl"} { lappend xs $XC1(hl_a) }
  set xs [lsort -real $xs]
  busl [expr {[lindex $xs 0]-0.2}] [expr {[lindex $xs end]+0.2}] $ybn
  foreach x $xs { if {$x != $Xr2 + 3.0} { stack $x $ybn 3 4 } }
}
# the buffer's columns must clear kt_bias's risers
foreach n {en nbuf} { foreach xk $KX { if {abs($XBC($n) - $xk) < 0.9 && $XBC($n) != [px XB $n]} { error "layout: the buffer's $n column at x $XBC($n) meets a kt_bias riser at $xk" } } }
# kt_atten's hl and vdd: down their columns, on metal2 under the band to the ports
foreach n {hl_a vdd_a} p {hl vdd} ym {5.5 3.0} {
  set x $XC1($n)
  col $x [expr {$YB + 1.0}] $YBUS([string range $n 0 end-2])
  stack $x [expr {$YB + 1.0}] 2 4
  vw m2 $x $ym [expr {$YB + 1.0}] 0.4
  lassign [pp XA $p] xa ya
  hw m2 $xa $x $ym 0.4
  stack $xa $ym 2 3
  vw m3 $xa $ym [expr {$YB + 1.0}] 0.4
  stack $xa [expr {$YB + 1.0}] 3 4
  col $xa [expr {$YB + 1.0}] [expr {$ya + 0.2}]
}
# kt_atten's vss straight down into the band
lassign [pp XA vss] xa ya
col $xa [expr {$YB - 0.5}] [expr {$ya + 0.2}]

# ================================================================ tank lines (metal5, WT wide)
# Tank 1: each node's coil stub up from the stage's corner to the top edge; tp1 (the corner
# at the gap) over to the gap, down, and under stage 2 to its inp; tn1 (the far corner) the
# same way outside it, under tp1's stub on metal4. Tank 2 likewise to the buffer's inputs
# (mirrored: inn on its left), tn2 under tp2's line on metal4.
# seg: a metal5 piece from (x1, y1) to (x2, y2), WT wide; returns its length
proc seg {x1 y1 x2 y2 {w 0}} {
  global WT
  if {$w == 0} { set w $WT }
  set h [expr {$w/2.0}]
  if {$y1 == $y2} { pt m5 [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}] } \
  else { pt m5 [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}] }
  expr {abs($x2-$x1) + abs($y2-$y1)}
}
# dip: a metal4 piece under a crossing line (half width b), metal5 either side ending
# DC off the crossing line, via4 arrays (3 um) at both ends; horizontal (h 1) or
# vertical, centred at (x, y); returns the via4 count a side
proc dip {x y b h} {
  global WT DC
  set a [expr {$b + $DC}]; set e [expr {$a + 3.0}]; set w [expr {$WT/2.0}]
  if {$h} {
    pt m4 [expr {$x-$e}] [expr {$y-$w}] [expr {$x+$e}] [expr {$y+$w}]
    pt m5 [expr {$x-$e}] [expr {$y-$w}] [expr {$x-$a}] [expr {$y+$w}]
    pt m5 [expr {$x+$a}] [expr {$y-$w}] [expr {$x+$e}] [expr {$y+$w}]
    set n [v34 via4 [expr {$x-$e}] [expr {$y-$w}] [expr {$x-$a}] [expr {$y+$w}]]
    v34 via4 [expr {$x+$a}] [expr {$y-$w}] [expr {$x+$e}] [expr {$y+$w}]
  } else {
    pt m4 [expr {$x-$w}] [expr {$y-$e}] [expr {$x+$w}] [expr {$y+$e}]
    pt m5 [expr {$x-$w}] [expr {$y-$e}] [expr {$x+$w}] [expr {$y-$a}]
    pt m5 [expr {$x-$w}] [expr {$y+$a}] [expr {$x+$w}] [expr {$y+$e}]
    set n [v34 via4 [expr {$x-$w}] [expr {$y-$e}] [expr {$x+$w}] [expr {$y-$a}]]
    v34 via4 [expr {$x-$w}] [expr {$y+$a}] [expr {$x+$w}] [expr {$y+$e}]
  }
  return $n
}
# riser: from a line's end at (x, y) up into a stage's input plate (metal3) at ytop; the
# line's metal5 stops 3 um under the stage, whose coupling caps' metal5 (the gate side)
# starts at its bottom edge
proc riser {x y ytop} {
  global WT
  set b [expr {$WT/2.0}]
  pt m4 [expr {$x-$b}] [expr {$ytop-7.0}] [expr {$x+$b}] [expr {$ytop-1.0}]
  pt m3 [expr {$x-$b}] [expr {$ytop-7.0}] [expr {$x+$b}] [expr {$ytop+1.0}]
  set n4 [v34 via4 [expr {$x-$b}] [expr {$ytop-7.0}] [expr {$x+$b}] [expr {$ytop-3.0}]]
  set n3 [v34 via3 [expr {$x-$b}] [expr {$ytop-7.0}] [expr {$x+$b}] [expr {$ytop-1.0}]]
  list $n4 $n3
}
# -- tank 1
set LEN(tp1) [expr {[seg $xtp1 [expr {$Y1t-2.0}] $xtp1 $YT] + [seg $xtp1 $Yh1 $xg1 $Yh1] + [seg $xg1 $Yh1 $xg1 $Yb1] \
  + [seg $xg1 $Yb1 $xin2p $Yb1] + [seg $xin2p $Yb1 $xin2p [expr {$Y2b-3.0-$WT/2.0}]]}]
set N(tp1) [riser $xin2p $Yb1 $Y2b]
set LEN(tn1) [expr {[seg $xtn1 [expr {$Y1t-2.0}] $xtn1 $YT] + [seg $xtn1 $Yh2 [expr {$xtp1-$ee-$WT/2.0}] $Yh2] \
  + [seg [expr {$xtp1+$ee+$WT/2.0}] $Yh2 $xg2 $Yh2] + 2*$ee + [seg $xg2 $Yh2 $xg2 $Yb2] \
  + [seg $xg2 $Yb2 $xin2n $Yb2] + [seg $xin2n $Yb2 $xin2n [expr {$Y2b-3.0-$WT/2.0}]]}]
set N(tn1,dip) [dip $xtp1 $Yh2 [expr {$WT/2.0}] 1]
set N(tn1) [riser $xin2n $Yb2 $Y2b]
# -- tank 2 (the buffer's inputs are metal5 stubs on its top edge)
set LEN(tp2) [expr {[seg $xtp2 [expr {$Y2t-2.0}] $xtp2 $YT] + [seg $xtp2 $Yg1 $xbp $Yg1] + [seg $xbp $Yg1 $xbp [expr {$YBt+3.0+$WT/2.0}]] \
  + [seg $xbp [expr {$YBt+4.0}] $xbp [expr {$YBt-0.5}] 2.0]}]
set LEN(tn2) [expr {[seg $xtn2 [expr {$Y2t-2.0}] $xtn2 [expr {$Yg1-$ee-$WT/2.0}]] + [seg $xtn2 [expr {$Yg1+$ee+$WT/2.0}] $xtn2 $YT] \
  + 2*$ee + [seg $xtn2 $Yg2 $xbn $Yg2] + [seg $xbn $Yg2 $xbn [expr {$YBt+3.0+$WT/2.0}]] + [seg $xbn [expr {$YBt+4.0}] $xbn [expr {$YBt-0.5}] 2.0]}]
set N(tn2,dip) [dip $xtn2 $Yg1 [expr {$WT/2.0}] 0]
# the balance plates: tp1's on its stub's inner side above tn1's line, tn2's on its stub's
# inner side above the dip
pt m5 [expr {$xtp1 - $WT/2.0 - $WP}] [expr {$Yh2 + $WT/2.0 + $DC}] [expr {$xtp1 - $WT/2.0}] [expr {$Yh2 + $WT/2.0 + $DC + $HP1}]
pt m5 [expr {$xtn2 - $WT/2.0 - $WP}] [expr {$Yg1 + $ee}] [expr {$xtn2 - $WT/2.0}] [expr {$Yg1 + $ee + $HP2}]
if {$xtp1 - $WT/2.0 - $WP < $xtn1 + $WT/2.0 + $DC || $xtn2 - $WT/2.0 - $WP < $xtp2 + $WT/2.0 + $DC} { error "layout: a balance plate meets the other coil stub" }
foreach n {tp1 tn1 tp2 tn2} x [list $xtp1 $xtn1 $xtp2 $xtn2] {
  pin $n m5 [expr {$x-1.0}] [expr {$YT-1.0}] [expr {$x+1.0}] $YT
}

# ================================================================ budgets and densities
# ---- tank 1's lines, stage 1's corner to stage 2's input plate, a side: the metal5 run,
#      tn1's dip (metal4 and its two via4 arrays), the riser's via4 and via3 arrays; the
#      architecture gives them 2 ohm a side ("The drawn core"); their capacitance a side is
#      checked from the extraction (make layout's symmetry figures)
lassign $N(tp1) n4p n3p
lassign $N(tn1) n4n n3n
set Rtp1 [expr {[rs m5 [expr {($Yh1 - $Y1t) + $B(tp1)}] $WT] + [rv via4 $n4p] + [rv via3 $n3p]}]
set Rtn1 [expr {[rs m5 [expr {($Yh2 - $Y1t) + $B(tn1) - 2*$ee}] $WT] + [rs m4 [expr {2*$ee}] $WT] \
  + 2*[rv via4 $N(tn1,dip)] + [rv via4 $n4n] + [rv via3 $n3n]}]
budget "tp1: stage 1's tank to stage 2's inp plate" $Rtp1 2.0
budget "tn1: stage 1's tank to stage 2's inn plate" $Rtn1 2.0
# ---- each stage's tail return, its vss port (the band's ends) to the core's vss port (on
#      the band under the strap), 1 ohm (architecture, "The drawn core"); the strap and the
#      band are metal4 and metal5 joined by via4 along their length
set Rstrap [par [rs m4 [expr {$yv2 - $YB/2.0}] $WS] [rs m5 [expr {$yv2 - $YB/2.0}] $WS]]
set Rs2 [expr {[rs m3 [expr {$xv2l - $XS1 - $WS/2.0}] 12.0] + [rv via3 $nvs2] + $Rstrap}]
set Rs1r [expr {[rs m3 [expr {$XS1 + $WS/2.0 - $xv1}] 12.0] + [rv via3 $nvs1] \
  + [par [rs m4 [expr {$yv1 - $YB/2.0}] $WS] [rs m5 [expr {$yv1 - $YB/2.0}] $WS]]}]
set wl [expr {-55.0 - ($XL + 0.5)}]
set Rs1l [expr {[par [rs m4 [expr {$yv1 - $YB/2.0}] $wl] [rs m5 [expr {$yv1 - $YB/2.0}] $wl]] \
  + [par [rs m4 [expr {$XS1 + $WS/2.0 + 58.0}] $YB] [rs m5 [expr {$XS1 + $WS/2.0 + 58.0}] $YB]]}]
budget "stage 1's tail return, both ends, to the core's vss port" [par $Rs1r $Rs1l] 1.0
budget "stage 2's tail return, its left end, to the core's vss port" $Rs2 1.0
# ---- densities at ff_hot, no duty-cycle credit: the tails at the stages' own figures (7.0
#      and 3.8 mA, the neg-gm cells 0.2 mA each), stage 1's split by its two ends as their
#      resistances split it, the buffer 1.2 mA, kt_bias 0.5 mA
set I1 7.2; set I2 4.0; set IO 1.2; set IB 0.5
set I1r [expr {$I1 * $Rs1l / ($Rs1l + $Rs1r)}]; set I1l [expr {$I1 - $I1r}]
jw "stage 2's vss stub (metal3)" m3 12.0 $I2
jv "stage 2's vss stub onto the strap" via3 $nvs2 $I2
jw "stage 1's vss stub (metal3)" m3 12.0 $I1r
jv "stage 1's vss stub onto the strap" via3 $nvs1 $I1r
jw "the vss strap (metal5)" m5 $WS [expr {$I1r + $I2}]
jv "the vss strap's via4" via4 $nvs [expr {$I1r + $I2}]
jw "stage 1's left vss strap (metal5)" m5 $wl $I1l
jv "stage 1's left vss strap's via4" via4 $nv1l $I1l
jw "the vss band (metal5)" m5 $YB [expr {$I1 + $I2 + $IO + $IB}]
jv "the vss band's via4" via4 $nvband [expr {$I1 + $I2 + $IO + $IB}]
jw "the buffer's vss join (metal4)" m4 2.4 $IO
jw "the buffer's vss strap (metal4)" m4 6.0 $IO
jw "the vdd strap (metal5)" m5 6.0 [expr {$IO + $IB}]
jv "the vdd strap onto the top band" via4 $nvtop [expr {$IO + $IB}]
jw "the vdd band (metal4)" m4 5.0 [expr {$IO + $IB}]
jv "kt_bias's vdd join" via4 $nvkd $IB
jv "the buffer's vdd join" via4 $nvod $IO

# ================================================================ the other pins
# inputs: kt_atten's lines down to the bottom edge (metal3, under the band), and up
# across the gap to stage 1's input plates
foreach n {inp inn} {
  lassign [pp XA $n] x y
  vw m3 $x [expr {$Y1b - 2.5}] [expr {$Y1b + 0.5}] 3.0
  vw m3 $x 0 [expr {$YB + 2.5}] 3.0
  pin $n m3 [expr {$x-1.0}] 0 [expr {$x+1.0}] 0.5
}
# outputs: the buffer's ports up to the top edge on metal3 (under the vdd band)
foreach n {outp outn} {
  lassign [pp XO $n] x y
  col $x [expr {$y - 0.2}] [expr {$y + 1.5}]
  stack $x [expr {$y + 1.5}] 3 4
  vw m3 $x [expr {$y + 1.5}] $YT 0.4
  pin $n m3 [expr {$x-0.2}] [expr {$YT-0.4}] [expr {$x+0.2}] $YT
}

# ================================================================ write
writegds kt_core
} err]} {
  puts stderr "layout: FAILED: $err"
  exit 1
}
quit -noprompt
