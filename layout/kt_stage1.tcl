# kt_stage1 layout: stage 1 of kowtune (pair, cascodes, tail, coupling caps, gate and
# bank bias resistors, the 3-bit MIM bank with its switches and drivers, the fixed tank
# capacitor and the kt_neggm cell), drawn with the kit's Magic device generators and
# wired by this script (boxes of metal and vias; no router). The coils stay outside.
#
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kt_stage1.tcl
# Writes build/gds/kt_stage1.gds (never committed). Writes no .mag files.
#
# Sizes: read from cells/kt_stage1.spice and cells/kt_neggm.spice. The bank, the
# switches, the fixed capacitor and the neg-gm devices follow those files; parts drawn
# with fixed geometry (pair, cascodes, tail, coupling caps, resistors, drivers) stop the
# script with an error if the schematic no longer has the sizes drawn here.
#
# Floorplan (x = 0 is the axis; everything on the tp side has its mirror image on the
# tn side), bottom to top:
#   y   0- 46  coupling caps XCCP (left) / XCCN (right), 2 x 2 MIM units each
#   y  48- 62  vss rail, tail XM5 on the axis; gate resistors XRGP / XRGN in the flanks
#   y  63- 71  input pair XM1/XM2, one common-centroid row on the axis
#   y  71- 79  cascodes XM3 (left) / XM4 (right); bias resistor arrays RA / RB in the flanks
#   y  80- 84  tank bands tp / tn (metal5) over the cascode drains
#   y  84-120  bank: tp units left, tn units right (mirror images); between them row A
#              (driver NMOS, switches XS2..XS0) and row B (driver PMOS)
#   y 120-152  row C (kt_neggm tail devices), the cross-coupled pair on the axis above it
#   y 152-176  fixed tank capacitor XCT on the axis; tp / tn strips up the outer edges
# Ports on metal in the top cell: vss vdd vg nb ncas en iq t0 t1 t2 at the left edge,
# inp inn at the bottom, tp tn at the top corners (to the coils).

if {[catch {
# ---------------------------------------------------------------- helpers
# Coordinates in um. Magic internal unit: 0.005 um (magscale 1 2).
proc bx {x1 y1 x2 y2} {
  if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
  if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
  box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}
proc pt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# horizontal / vertical wire of width w centred on the line
proc hw {layer x1 x2 y w} { set h [expr {$w/2.0}]; pt $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
proc vw {layer x y1 y2 w} { set h [expr {$w/2.0}]; pt $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
# square via of size s centred at (x, y)
proc sq {layer x y s} { set h [expr {$s/2.0}]; pt $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# via stack at (x, y) from metal level a to b (1..5), with landing pads
array set VS {1 0.30 2 0.40 3 0.40 4 1.30}
array set VT {1 via1 2 via2 3 via3 4 via4}
array set ML {1 m1 2 m2 3 m3 4 m4 5 m5}
proc stack {x y a b} {
  global VS VT ML
  for {set k $a} {$k < $b} {incr k} {
    set s $VS($k)
    set p [expr {$k == 4 ? 1.7 : $s + 0.14}]
    set q [expr {$k == 4 ? 2.1 : $p}]
    sq $ML($k) $x $y $p
    sq $ML([expr {$k+1}]) $x $y $q
    sq $VT($k) $x $y $s
  }
}
# via1 onto a generator guard-ring side (0.23 wide metal1): tall, with a metal1 patch
# as wide as the via, so that metal1 overlaps the via on both ends
proc ringv1 {x y} {
  pt m1 [expr {$x-0.13}] [expr {$y-0.31}] [expr {$x+0.13}] [expr {$y+0.31}]
  pt via1 [expr {$x-0.13}] [expr {$y-0.25}] [expr {$x+0.13}] [expr {$y+0.25}]
}
# a port label on metal in the top cell
proc pin {name layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; label $name c $layer; port make }

# ---------------------------------------------------------------- devices
# move instance inst so that its bounding box is centred at (cx, cy), in one step
# (two steps could pass over an identical instance, which Magic then drops)
proc placec {inst cx cy} {
  select cell $inst
  set b [box values]
  set llx [expr {$cx - ([lindex $b 2]-[lindex $b 0])/400.0}]
  set lly [expr {$cy - ([lindex $b 3]-[lindex $b 1])/400.0}]
  move to [format %.3fum $llx] [format %.3fum $lly]
  select clear
}
# gen: the kit's generator cell dev named inst, its bounding box centred at
# (cx, cy); records its half size in G(inst,gx), G(inst,gy).
# mos: a transistor through gen. Records the geometry the wiring needs in the
# array G(inst,*):
#   strip positions (x of each source/drain metal strip), pad positions.
proc gen {inst dev cx cy params} {
  global G
  box values 0 0 0 0
  units internal
  magic::gencell sky130::sky130_fd_pr__$dev $inst {*}$params
  placec $inst $cx $cy
  set fb [cellname list property [instance list celldef $inst] FIXED_BBOX]
  set G($inst,gx) [expr {[lindex $fb 2]/200.0}]
  set G($inst,gy) [expr {[lindex $fb 3]/200.0}]
}
proc mos {inst type wf l nf cx cy args} {
  global G
  gen $inst $type $cx $cy [list w $wf l $l nf $nf {*}$args]
  set p [expr {$l + 0.29}]
  if {$nf > 1 && $l < 0.26 && $p < 0.48} {set p 0.48}
  set G($inst,pitch) $p
  set G($inst,cx) $cx; set G($inst,cy) $cy; set G($inst,w) $wf; set G($inst,l) $l; set G($inst,nf) $nf
  set G($inst,alt) [expr {$nf > 1 && $l < 0.26}]
  set G($inst,padh) [expr {$l < 0.33 ? 0.145 : $l/2.0 - 0.02}]
}
# x of strip i (0..nf), x of finger j (0..nf-1)
proc sx {inst i} { global G; expr {$G($inst,cx) + ($i - $G($inst,nf)/2.0)*$G($inst,pitch)} }
proc fx {inst j} { global G; expr {$G($inst,cx) + ($j - ($G($inst,nf)-1)/2.0)*$G($inst,pitch)} }
# does finger j have a top (1) / bottom (0) gate pad
proc padtop {inst j} { global G; expr {$G($inst,alt) ? ($j % 2 == 1) : 1} }
proc padbot {inst j} { global G; expr {$G($inst,alt) ? ($j % 2 == 0) : 1} }
# y of the top of the strips, of the pad band
proc ytop {inst} { global G; expr {$G($inst,cy) + $G($inst,w)/2.0} }
proc ybot {inst} { global G; expr {$G($inst,cy) - $G($inst,w)/2.0} }
# via1 row on strip i between y1 and y2 (strip metal is 0.23 wide: a metal1 patch as
# wide as the via, 0.06 longer at each end, gives the overlap the via rules ask)
proc sv1 {inst i y1 y2} {
  set x [sx $inst $i]
  pt m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
  pt via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}
# gate bar on m1 across the top (side 1) or bottom (side 0) pads of the listed fingers,
# at distance d from the strip ends (bar t wide), with a stub from each pad
proc gbar {inst side fingers x1 x2 {d 0.6} {t 0.3}} {
  global G
  set h $G($inst,padh)
  if {$side} { set y0 [ytop $inst]; set s 1 } else { set y0 [ybot $inst]; set s -1 }
  set ya [expr {$y0 + $s*$d}]; set yb [expr {$y0 + $s*($d+$t)}]
  pt m1 $x1 $ya $x2 $yb
  foreach j $fingers {
    set x [fx $inst $j]
    pt m1 [expr {$x-$h}] [expr {$y0 + $s*0.16}] [expr {$x+$h}] $yb
  }
  return [expr {($ya+$yb)/2.0}]
}
# MIM unit (cap_mim_m3_1, square W um), its metal3 (bottom plate) centred at
# (cx, cy); flip 1 mirrors it left-right (bottom-plate contact strip on the left).
# Records: G(inst,top) = top-plate metal4 rect, G(inst,m3) = bottom-plate metal3
# rect, G(inst,strip) = the bottom plate's metal4 contact strip.
proc mim {inst W cx cy {flip 0}} {
  global G
  box values 0 0 0 0
  units internal
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $W l $W
  if {$flip} { select cell $inst; sideways; select clear }
  placec $inst $cx $cy
  set s [expr {$flip ? -1 : 1}]
  set hx [expr {($W+1.86)/2.0}]; set hy [expr {$W/2.0+0.2}]
  set c1 [expr {-$hx+0.2}]; set c2 [expr {$c1+$W}]
  set G($inst,m3) [list [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]]
  set xa [expr {$cx+$s*($c1+0.2)}]; set xb [expr {$cx+$s*($c2-0.2)}]
  set G($inst,top) [list [expr {min($xa,$xb)}] [expr {$cy-$W/2.0+0.2}] [expr {max($xa,$xb)}] [expr {$cy+$W/2.0-0.2}]]
  set xa [expr {$cx+$s*($hx-0.5)}]; set xb [expr {$cx+$s*($hx-0.02)}]
  set G($inst,strip) [list [expr {min($xa,$xb)}] [expr {$cy-$W/2.0-0.14}] [expr {max($xa,$xb)}] [expr {$cy+$W/2.0+0.14}]]
}
# via4 array over a MIM's top plate, inset d
proc topv4 {inst {d 0.3}} {
  global G
  lassign $G($inst,top) x1 y1 x2 y2
  pt via4 [expr {$x1+$d}] [expr {$y1+$d}] [expr {$x2-$d}] [expr {$y2-$d}]
}

# ---------------------------------------------------------------- device rows
# Small devices stand in rows. Each row has a supply rail (metal2) under it that
# the guard rings tie to, and a channel of metal4 tracks above it, one a net.
# Each device brings its terminals up on metal3 stubs to the tracks: the source
# strips (even) left of its guard ring, the drain strips (odd) right of it, the
# gate at its centre. A terminal on the row's supply net goes down to the rail.
# T(row,net) = track y; R(row) = rail y, R(row,net) = rail net.
proc rdev {row inst type wf l nf cx gnet snet dnet} {
  global G T R
  set cy $R($row,cy)
  mos $inst $type $wf $l $nf $cx $cy guard 1 viagb 100
  set gx $G($inst,gx); set gy $G($inst,gy)
  set yt [ytop $inst]; set yb [ybot $inst]
  set xs [expr {$cx-$gx-0.7}]; set xd [expr {$cx+$gx+0.7}]
  # ring to rail
  vw m1 $cx [expr {$cy-$gy}] $R($row) 0.3
  sq via1 $cx $R($row) 0.3
  sq m1 $cx $R($row) 0.44
  # source / drain bands
  # via1 rows (contacts) and the metal2 bands around them (0.03 larger)
  if {$nf == 1} {
    set h [expr {min($wf/2.0-0.06, 0.4)}]
    set sc [list [expr {$cy-$h}] [expr {$cy+$h}]]; set dc $sc
  } else {
    set sc [list [expr {$yb+0.06}] [expr {$cy-0.18}]]; set dc [list [expr {$cy+0.18}] [expr {$yt-0.06}]]
  }
  for {set i 0} {$i <= $nf} {incr i} {
    if {$i % 2 == 0} { sv1 $inst $i {*}$sc } else { sv1 $inst $i {*}$dc }
  }
  set sb [list [expr {[lindex $sc 0]-0.03}] [expr {[lindex $sc 1]+0.03}]]
  set db [list [expr {[lindex $dc 0]-0.03}] [expr {[lindex $dc 1]+0.03}]]
  set e [expr {$nf == 1 ? 0.13 : 0.16}]
  pt m2 $xs [lindex $sb 0] [expr {[sx $inst [expr {$nf - ($nf % 2)}]]+$e}] [lindex $sb 1]
  pt m2 [expr {[sx $inst 1]-$e}] [lindex $db 0] $xd [lindex $db 1]
  foreach net [list $snet $dnet] x [list $xs $xd] b [list $sb $db] {
    set ym [expr {([lindex $b 0]+[lindex $b 1])/2.0}]
    if {$net eq $R($row,net)} {
      vw m2 $x $R($row) [lindex $b 1] 0.4
    } else {
      vw m3 $x $ym $T($row,$net) 0.4
      sq via2 $x $ym 0.4
      sq m2 $x $ym 0.54
      sq via3 $x $T($row,$net) 0.4
    }
  }
  # gate: top bar (m1), and for alternating pads a bottom bar (m2 through via1 on each pad)
  set top {}; set bot {}
  for {set j 0} {$j < $nf} {incr j} {
    if {[padtop $inst $j]} {lappend top $j}
    if {$G($inst,alt) && [padbot $inst $j]} {lappend bot $j}
  }
  set h $G($inst,padh)
  set x1 [expr {min([fx $inst [lindex $top 0]]-$h, $cx-0.3)}]
  set x2 [expr {max([fx $inst [lindex $top end]]+$h, $cx+0.3)}]
  set yg [gbar $inst 1 $top $x1 $x2 0.6 0.44]
  stack $cx $yg 1 3
  # unconnected lower pads (non-alternating devices) grown to the minimum metal1 area
  if {!$G($inst,alt)} {
    for {set j 0} {$j < $nf} {incr j} {
      set x [fx $inst $j]
      pt m1 [expr {$x-$h}] [expr {$yb-0.52}] [expr {$x+$h}] [expr {$yb-0.16}]
    }
  }
  set ylo $yg
  if {[llength $bot]} {
    set yp [expr {$yb-0.275}]
    foreach j $bot {
      set x [fx $inst $j]
      pt via1 [expr {$x-0.16}] [expr {$yp-0.13}] [expr {$x+0.16}] [expr {$yp+0.13}]
    }
    set xa [expr {min([fx $inst [lindex $bot 0]]-0.16, $cx-0.27)}]
    set xb [expr {max([fx $inst [lindex $bot end]]+0.16, $cx+0.27)}]
    pt m2 $xa [expr {$yp-0.13}] $xb [expr {$yp+0.13}]
    pt m2 [expr {$cx-0.27}] [expr {$yp-0.27}] [expr {$cx+0.27}] [expr {$yp+0.13}]
    sq via2 $cx [expr {$yp-0.07}] 0.4
    set ylo [expr {$yp-0.07}]
  }
  vw m3 $cx [expr {$ylo-0.2}] $T($row,$gnet) 0.4
  sq via3 $cx $T($row,$gnet) 0.4
  lappend R($row,xs) $xs $xd
}
# row: centre y, supply net, tracks (nets, bottom up); rail below the tallest ring
proc row {row cy railnet gymax tracks} {
  global T R
  set R($row,cy) $cy
  set R($row,net) $railnet
  set R($row) [expr {$cy-$gymax-0.9}]
  set y [expr {$cy+$gymax+1.2}]
  foreach n $tracks { set T($row,$n) $y; set y [expr {$y+0.9}] }
  set R($row,top) $y
  set R($row,xs) {}
}
# draw a row's rail and tracks from x1 to x2
proc rowwires {row x1 x2} {
  global T R
  hw m2 $x1 $x2 $R($row) 0.5
  foreach k [array names T "$row,*"] { hw m4 $x1 $x2 $T($k) 0.4 }
}

# ---------------------------------------------------------------- the schematic
# Instance lines of a SPICE file: SP(file,inst) = {nets... model key=value ...}
# with {expressions} evaluated against params (a dict). Continuation lines joined.
proc spread {file {params {}}} {
  global SP
  set f [open $file r]; set txt [read $f]; close $f
  set lines {}
  foreach ln [split $txt "\n"] {
    if {[string match "+*" $ln] && [llength $lines]} {
      lset lines end "[lindex $lines end] [string range $ln 1 end]"
    } else { lappend lines $ln }
  }
  set insts {}
  foreach ln $lines {
    if {![regexp -nocase {^x\S+} $ln]} continue
    set toks [regexp -all -inline {\S+} $ln]
    set name [string tolower [lindex $toks 0]]
    set nets {}; set kv [dict create]; set model ""
    foreach t [lrange $toks 1 end] {
      if {[regexp {^([a-zA-Z_]+)=(.*)$} $t -> k v]} {
        if {[regexp {^\{(.*)\}$} $v -> e]} {
          dict for {pk pv} $params { regsub -all "\\m$pk\\M" $e $pv e }
          set v [expr $e]
        }
        dict set kv [string tolower $k] $v
      } elseif {[dict size $kv] == 0} { lappend nets [string tolower $t] }
    }
    set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
    set SP($file,$name) [list $nets $model $kv]
    lappend insts $name
  }
  set SP($file) $insts
  return $insts
}
proc spnets {file inst} { global SP; lindex $SP($file,$inst) 0 }
proc spmodel {file inst} { global SP; lindex $SP($file,$inst) 1 }
proc spval {file inst key} {
  global SP
  set kv [lindex $SP($file,$inst) 2]
  if {![dict exists $kv $key]} { error "layout: $inst in $file has no $key" }
  dict get $kv $key
}
# a device drawn with fixed geometry: stop with an error when the schematic differs
proc expect {file inst args} {
  foreach {k v} $args {
    set s [spval $file $inst $k]
    if {abs($s - $v) > 1e-6} { error "layout: $inst in $file has $k=$s, the script draws $k=$v: redraw this section" }
  }
}
# guard-ring half width of a generator MOS (ring contact centre), from its fingers
proc gxf {l nf} {
  set p [expr {$l + 0.29}]
  if {$nf > 1 && $l < 0.26 && $p < 0.48} {set p 0.48}
  expr {$nf*$p/2.0 + 0.57}
}

# ================================================================ run
drc off
units internal
snap internal
load kt_stage1
set S1 cells/kt_stage1.spice
set NG(file) cells/kt_neggm.spice
spread $S1
if {![info exists SP($S1,xng)]} { error "layout: no XNG (kt_neggm) instance in $S1" }
set NG(insts) [spread $NG(file) [dict create nm [spval $S1 xng nm]]]
# the parts drawn with fixed geometry, checked against the schematic
expect $S1 xm1 w 260 l 0.15 nf 52
expect $S1 xm2 w 260 l 0.15 nf 52
expect $S1 xm3 w 100 l 0.15 nf 20
expect $S1 xm4 w 100 l 0.15 nf 20
expect $S1 xm5 w 260 l 0.25 nf 26
foreach c {xccp1 xccp2 xccp3 xccp4 xccn1 xccn2 xccn3 xccn4} { expect $S1 $c w 22.15 l 22.15 }
foreach r {xrgp xrgn} { expect $S1 $r w 0.69 l 10.035 }
foreach k {0 1 2} { foreach s {a b} { foreach i {a b c d e f} { expect $S1 xr$s$k$i w 0.35 l 16.695 } } }

# ================================================================ core
set Yt 56.0 ;# tail XM5 centre
set Yp 67.0 ;# input pair XM1/XM2 centre
set Yc 75.0 ;# cascodes XM3/XM4 centre

# ---- input pair XM1/XM2: one 108-finger row, 5 um fingers. Fingers in pairs
# that share a drain strip, in the order A B B A repeated 13 times (A = XM1,
# B = XM2): common centroid in the row, both devices see the same gradient.
# Two dummy fingers at each end (gate and both strips on cs: shorted, dropped by LVS).
# Sources on every even strip (cs). Centred on the cell's axis: the tp and tn
# halves of the cell mirror about x = 0.
mos xm12 nfet_01v8 5 0.15 108 0 $Yp guard 1 viagl 40
proc pairunit {u} { expr {($u % 4 == 0 || $u % 4 == 3) ? "A" : "B"} }
set gx12 $G(xm12,gx)
# straps: cs (lower), cp (middle), cn (upper), m2 across the row
set xl [expr {[sx xm12 0]-0.13}]; set xr [expr {[sx xm12 108]+0.13}]
pt m2 $xl [expr {$Yp-2.3}] $xr [expr {$Yp-1.25}]
pt m2 $xl [expr {$Yp-0.45}] $xr [expr {$Yp+0.45}]
pt m2 $xl [expr {$Yp+1.25}] $xr [expr {$Yp+2.3}]
for {set i 0} {$i <= 108} {incr i} {
  if {$i % 2 == 0 || $i == 1 || $i == 107} {
    sv1 xm12 $i [expr {$Yp-2.2}] [expr {$Yp-1.35}]
  } elseif {[pairunit [expr {($i-3)/2}]] eq "A"} {
    sv1 xm12 $i [expr {$Yp-0.35}] [expr {$Yp+0.35}]
  } else {
    sv1 xm12 $i [expr {$Yp+1.35}] [expr {$Yp+2.2}]
  }
}
# dummy fingers 0, 1, 106, 107: pads tied to their (cs) strips
foreach {i side} {1 1 0 0 106 0 107 1} {
  set x1 [expr {[sx xm12 $i]-0.115}]; set x2 [expr {[sx xm12 [expr {$i+1}]]+0.115}]
  if {$side} { pt m1 $x1 [expr {$Yp+2.4}] $x2 [expr {$Yp+2.89}] } else { pt m1 $x1 [expr {$Yp-2.89}] $x2 [expr {$Yp-2.4}] }
}
# gates: gp on m1 bars (stubs from the A pads), gn on m2 bars (via1 on the B pads)
set Atop {}; set Abot {}; set Btop {}; set Bbot {}
for {set u 0} {$u < 52} {incr u} {
  set jb [expr {2+2*$u}]; set jt [expr {3+2*$u}]
  if {[pairunit $u] eq "A"} { lappend Atop $jt; lappend Abot $jb } else { lappend Btop $jt; lappend Bbot $jb }
}
set xgp [expr {-$gx12-1.0}] ;# gp connector (m1, left end)
set xgn [expr {$gx12+1.0}]  ;# gn connector (m2, right end)
gbar xm12 1 $Atop [expr {$xgp-0.2}] [expr {[fx xm12 [lindex $Atop end]]+0.145}]
gbar xm12 0 $Abot [expr {$xgp-0.2}] [expr {[fx xm12 [lindex $Abot end]]+0.145}]
vw m1 $xgp [expr {$Yp-3.4}] [expr {$Yp+3.4}] 0.4
foreach side {1 0} fl [list $Btop $Bbot] {
  set s [expr {$side ? 1 : -1}]
  set yv [expr {$Yp + $s*2.775}]
  set yb [expr {$Yp + $s*3.9}]
  foreach j $fl {
    set x [fx xm12 $j]
    pt via1 [expr {$x-0.16}] [expr {$yv-0.13}] [expr {$x+0.16}] [expr {$yv+0.13}]
    pt m2 [expr {$x-0.16}] [expr {$yv-0.13*$s}] [expr {$x+0.16}] [expr {$yb+0.15*$s}]
  }
  hw m2 [expr {[fx xm12 [lindex $fl 0]]-0.16}] [expr {$xgn+0.2}] $yb 0.3
}
vw m2 $xgn [expr {$Yp-4.05}] [expr {$Yp+4.05}] 0.4
# guard ring of the pair to vss: left side (m1 from the generator) -> m2 stub
ringv1 [expr {-$gx12}] [expr {$Yp-1.5}]
hw m2 [expr {-$gx12+0.2}] [expr {-$gx12-3.0}] [expr {$Yp-1.5}] 0.5
set vssP [list [expr {-$gx12-3.0}] [expr {$Yp-1.5}]]
# gp and gn up to m5 (to the coupling caps)
stack $xgp [expr {$Yp+1.5}] 1 5
stack $xgn [expr {$Yp+1.5}] 2 5

# ---- cascodes XM3 (tp side, left) and XM4 (tn side, right), mirrored about x = 0,
# each straight above its half of the pair: short cp/cn links, tp/tn rise to the tank.
set Xc 8.0
mos xm3 nfet_01v8 5 0.15 20 [expr {-$Xc}] $Yc guard 1 viagr 100
mos xm4 nfet_01v8 5 0.15 20 $Xc $Yc guard 1 viagl 100
set gxc $G(xm3,gx)
foreach d {xm3 xm4} s {-1 1} {
  set xl [expr {[sx $d 0]-0.13}]; set xr [expr {[sx $d 20]+0.13}]
  pt m2 $xl [expr {$Yc-2.3}] $xr [expr {$Yc-0.5}]
  pt m2 $xl [expr {$Yc+0.5}] $xr [expr {$Yc+2.3}]
  set top {}; set bot {}
  for {set i 0} {$i <= 20} {incr i} {
    if {$i % 2 == 0} { sv1 $d $i [expr {$Yc-2.2}] [expr {$Yc-0.6}] } else { sv1 $d $i [expr {$Yc+0.6}] [expr {$Yc+2.2}] }
  }
  for {set j 0} {$j < 20} {incr j} { if {$j % 2} {lappend top $j} else {lappend bot $j} }
  set xo [expr {$s*($Xc+$gxc+0.8)}] ;# ncas connector, outer side
  if {$s < 0} {
    gbar $d 1 $top [expr {$xo-0.2}] [expr {[fx $d [lindex $top end]]+0.145}]
    gbar $d 0 $bot [expr {$xo-0.2}] [expr {[fx $d [lindex $bot end]]+0.145}]
  } else {
    gbar $d 1 $top [expr {[fx $d [lindex $top 0]]-0.145}] [expr {$xo+0.2}]
    gbar $d 0 $bot [expr {[fx $d [lindex $bot 0]]-0.145}] [expr {$xo+0.2}]
  }
  vw m1 $xo [expr {$Yc-3.4}] [expr {$Yc+3.4}] 0.4
  set xncas($d) $xo
}
# rings to a vss bar between the cascodes
set xi [expr {$Xc-$gxc}]
ringv1 [expr {-$xi}] $Yc
ringv1 $xi $Yc
hw m2 [expr {-$xi-0.2}] [expr {$xi+0.2}] $Yc 0.5
# cp (middle strap), cn (upper strap): m3 up to each cascode's source strap
foreach d {xm3 xm4} ys [list $Yp [expr {$Yp+1.775}]] {
  foreach k {-2 -1 0 1 2} {
    set x [expr {$G($d,cx) + $k*1.92}]
    vw m3 $x [expr {$ys-0.45}] [expr {$Yc-0.5}] 0.5
    sq via2 $x $ys 0.4
    sq via2 $x [expr {$Yc-1.4}] 0.4
  }
}

# ---- tail XM5: 26 fingers of 10 um at L=0.25, centred under the pair (cs links short)
mos xm5 nfet_01v8 10 0.25 26 0 $Yt guard 1 viagr 100
set gxt $G(xm5,gx)
set xl [expr {[sx xm5 0]-0.13}]; set xr [expr {[sx xm5 26]+0.13}]
pt m2 $xl [expr {$Yt-4.6}] [expr {$gxt+0.2}] [expr {$Yt-0.5}]
pt m2 $xl [expr {$Yt+0.5}] $xr [expr {$Yt+4.6}]
for {set i 0} {$i <= 26} {incr i} {
  if {$i % 2 == 0} { sv1 xm5 $i [expr {$Yt-4.5}] [expr {$Yt-0.6}] } else { sv1 xm5 $i [expr {$Yt+0.6}] [expr {$Yt+4.5}] }
}
pt via1 [expr {$gxt-0.13}] [expr {$Yt-4.5}] [expr {$gxt+0.13}] [expr {$Yt-0.6}]
set top {}; set bot {}
for {set j 0} {$j < 26} {incr j} { if {$j % 2} {lappend top $j} else {lappend bot $j} }
set xnb [expr {-$gxt-0.8}]
gbar xm5 1 $top [expr {$xnb-0.2}] [expr {[fx xm5 [lindex $top end]]+0.145}]
gbar xm5 0 $bot [expr {$xnb-0.2}] [expr {[fx xm5 [lindex $bot end]]+0.145}]
vw m1 $xnb [expr {$Yt-5.9}] [expr {$Yt+5.9}] 0.4
# cs: m3 from the tail's drain strap up to the pair's source strap
foreach x {-5.4 -2.7 0 2.7 5.4} {
  vw m3 $x [expr {$Yt+0.5}] [expr {$Yp-1.25}] 0.5
  sq via2 $x [expr {$Yt+2.5}] 0.4
  sq via2 $x [expr {$Yp-1.775}] 0.4
}

# ---- input coupling caps XCCP (left, under the tp half) and XCCN (right, mirrored):
# each 4 parallel MIM units of 22.15 um (the generator's largest is 30 um) in a 2 x 2
# block, bottom plates (inp / inn, metal3) joined across the block, top plates
# (gp / gn) joined by a metal5 plate; the gates are straight above at the pair's ends.
set Wc 22.15
set pcx 25.0 ;# unit pitch, x (metal3 1 um apart)
set pcy 23.55 ;# unit pitch, y
set xc0 [expr {2.5 + ($Wc+1.86)/2.0}]  ;# inner column centre, |x|
set yc0 [expr {($Wc/2.0+0.2)}]
foreach side {p n} s {-1 1} {
  set k 0
  foreach cxo [list $xc0 [expr {$xc0+$pcx}]] {
    foreach cyo [list $yc0 [expr {$yc0+$pcy}]] {
      incr k
      set u xcc${side}$k
      mim $u $Wc [expr {$s*$cxo}] $cyo [expr {$s > 0}]
      topv4 $u
    }
  }
  # bottom plates joined on metal3 (one rectangle over the block)
  set x1 [expr {$s*($xc0-($Wc+1.86)/2.0)}]; set x2 [expr {$s*($xc0+$pcx+($Wc+1.86)/2.0)}]
  pt m3 $x1 0 $x2 [expr {$yc0+$pcy+$yc0}]
  set ccb($side) [list [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]]
  # top plates joined on metal5
  pt m5 [expr {$s*($xc0-$Wc/2.0)}] 0.0 [expr {$s*($xc0+$pcx+$Wc/2.0)}] [expr {2*$yc0+$pcy}]
}

# ---- gate bias resistors XRGP / XRGN (gp, gn to vg): in the flanks beside the pair's
# ends, next to the gate connectors, so that gp and gn carry no long wire.
proc resv {inst type W l nx cx cy args} {
  global G
  gen $inst $type $cx $cy [list w $W l $l nx $nx {*}$args]
  set G($inst,cx) $cx; set G($inst,cy) $cy; set G($inst,l) $l; set G($inst,nx) $nx
}
# segment k's terminal (top 1 / bottom 0): centre x, y of the contact metal
proc rseg {inst k} { global G; expr {$G($inst,cx) + ($k - ($G($inst,nx)-1)/2.0)*$G($inst,pitch)} }
proc rterm {inst side} { global G; expr {$G($inst,cy) + ($side ? 1 : -1)*($G($inst,l)/2.0 + 0.995)} }

set Yr 57.0
foreach side {p n} s {-1 1} {
  set x [expr {$s*31.3}]
  resv xrg$side res_high_po_0p69 0.69 10.035 1 $x $Yr viagb 100
  set G(xrg$side,pitch) 0
  set yt [rterm xrg$side 1]; set yb [rterm xrg$side 0]
  # top end to the gate (metal5 line of gp / gn), bottom end to the vg line (metal4)
  stack $x $yt 1 5
  hw m5 $x [expr {$s*27.4}] $yt 2.1
  stack $x $yb 1 4
}
set Yvg [rterm xrgp 0]
hw m4 -54.0 31.3 $Yvg 0.6
# gp and gn: metal5 from the pair's gate connectors down to the coupling caps' plates
vw m5 -27.4 44.0 [expr {$Yp+2.55}] 2.1
vw m5 27.4 44.0 [expr {$Yp+2.55}] 2.1

# ---- terminal bias resistors: each 100 kohm is 6 series segments (0.35 x 16.695 um);
# RA0-2 (a side, tp half) in the left flank, RB0-2 mirrored in the right flank.
# One generator array of 18 segments a side; segments chained by metal1 at the ends,
# both ends of each resistor at the top.
set Yrb 66.0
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
set Wb [spval $S1 xc0p w]
foreach u {xc0p xc0n xc1p1 xc1p2 xc1n1 xc1n2 xc2p1 xc2p2 xc2p3 xc2p4 xc2n1 xc2n2 xc2n3 xc2n4} {
  expect $S1 $u w $Wb l $Wb
}
set hxb [expr {($Wb+1.86)/2.0}]; set hyb [expr {$Wb/2.0+0.2}]
set xbo [expr {50.2-$hxb}]             ;# |x| of the outer column: 1.34 um of MIM rule clearance to the edge lines
set xbi [expr {$xbo-2*$hxb-1.0}]       ;# inner column
set ybank {}
for {set r 0} {$r < 4} {incr r} { lappend ybank [expr {84.0+$hyb+$r*(2*$hyb+1.4)}] } ;# 1.4 um: MIM bottom plates 1.2 apart
foreach side {a b} s {-1 1} {
  # row, column (0 inner, 1 outer), bit
  foreach {r c bit} {0 0 2 0 1 2 1 0 2 1 1 2 2 0 1 2 1 1 3 1 0} {
    set u xc${side}${r}${c}
    mim $u $Wb [expr {$s*($c ? $xbo : $xbi)}] [lindex $ybank $r] [expr {$s > 0}]
    topv4 $u
  }
  set xin [expr {$s*($xbi-$hxb)}]; set xout [expr {$s*($xbo+$hxb)}]
  pt m3 $xout [expr {[lindex $ybank 0]-$hyb}] $xin [expr {[lindex $ybank 1]+$hyb}]
  pt m3 $xout [expr {[lindex $ybank 2]-$hyb}] $xin [expr {[lindex $ybank 2]+$hyb}]
  set BX($side,2) [list $xin [lindex $ybank 0]]
  set BX($side,1) [list $xin [lindex $ybank 2]]
  set BX($side,0) [list [expr {$s*($xbo-$hxb)}] [lindex $ybank 3]]
}
set ybtop [expr {[lindex $ybank 3]+$hyb}]
set xbin [expr {$xbi-$hxb}]   ;# |x| of the bank's inner edge
# columns between the bank and the rows: bank plates (BV) and the drivers' tb (TV)
set bvx [list [expr {$xbin-0.9}] [expr {$xbin-1.6}] [expr {$xbin-2.3}]]
set tvx [list [expr {$xbin-4.6}] [expr {$xbin-3.9}] [expr {$xbin-3.2}]]

# ---- rows of small devices between the bank halves
# row A: the switch drivers' NMOS (left) and the bank switches XS2..XS0 (right of the axis)
foreach d {xi0n xg0n xi1n xg1n xi2n xg2n} { expect $S1 $d w 0.5 l 0.15 nf 1 }
foreach d {xi0p xg0p xi1p xg1p xi2p xg2p} { expect $S1 $d w 1 l 0.15 nf 1 }
set gyA 0.0
foreach k {0 1 2} {
  set nf [spval $S1 xs$k nf]; set wf [expr {[spval $S1 xs$k w]/double($nf)}]
  set SW($k) [list $wf $nf]
  set gyA [expr {max($gyA, $wf/2.0+0.785)}]
}
row A 88.0 vss $gyA {a0 a1 a2 b0 b1 b2 g0 g1 g2 tb0 tb1 tb2 t0 t1 t2}
set x0 [expr {-[lindex $tvx 0]+0.9+0.7+0.79}]
# the bank drivers of one row (NMOS in row A, PMOS in row B), from x0 at a 3.98 um pitch:
# t -> tb (terminal bias) -> g (switch gate) for bits 2, 1, 0; returns the next x
proc drivers {row type w rail x0} {
  set s [string index $type 0]
  set x $x0
  foreach k {2 1 0} {
    rdev $row xi$k$s ${type}_01v8 $w 0.15 1 $x t$k $rail tb$k
    set x [expr {$x+3.98}]
    rdev $row xg$k$s ${type}_01v8 $w 0.15 1 $x tb$k $rail g$k
    set x [expr {$x+3.98}]
  }
  return $x
}
set x [drivers A nfet 0.5 vss $x0]
# links between row A and row B tracks, in the gap after the drivers
set xlink [expr {$x-3.98+0.79+0.7+1.0}]
set x [expr {$xlink+9*0.7+0.3+0.7}]
# bank switches: a plates on the source (left) stub, b plates on the drain (right) stub
foreach k {2 1 0} {
  lassign $SW($k) wf nf
  set g [gxf 0.15 $nf]
  set x [expr {$x+$g}]
  rdev A xs$k nfet_01v8 $wf 0.15 $nf $x g$k a$k b$k
  set x [expr {$x+$g+2.4}]
}
if {$x - 2.4 + 0.7 > [lindex $tvx 0] - 0.9} { error "layout: row A does not fit between the bank halves" }
rowwires A [expr {-$xbin+0.5}] [expr {$xbin-0.5}]
# row B: the drivers' PMOS, above their NMOS; its t tracks leave over the bank's top
set yB [expr {$ybtop + 0.8 - (1.33+1.2+6*0.9)}]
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
    hw m3 $xe $xv $ye 0.8
    vw m3 $xv $ye $T(A,$side$k) 0.4
    sq via3 $xv $T(A,$side$k) 0.4
    set BV($side,$k) $xv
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
    set yl [expr {77.6+0.7*$i}]
    incr i
    foreach side {a b} {
      set xv [expr {$what eq "bank" ? $BV($side,$k) : $TV($side,$k)}]
      set ytop [expr {$what eq "bank" ? [lindex $BX($side,$k) 1] : $T(A,tb$k)}]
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
  rowwires C -54.0 [expr {$x+0.5}]
  set R(C,xend) [expr {$x+0.5}]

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
set Wt [spval $S1 xct w]
expect $S1 xct l $Wt
set yx [expr {$yntn + 1.05 + 2.0 + $Wt/2.0 + 0.2}]
mim xct $Wt 0 $yx 0
topv4 xct
lassign $G(xct,top) x1 y1 x2 y2
pt m5 $x1 $y1 $x2 $y2
lassign $G(xct,strip) sx1 sy1 sx2 sy2
pt m4 $sx1 [expr {$yx-1.0}] [expr {$sx2+2.7}] [expr {$yx+1.0}]
stack [expr {$sx2+1.8}] $yx 4 5
hw m5 [expr {$sx2+0.75}] 51.5 $yx 2.1
hw m5 -51.5 $x1 $yx 2.1
set ytop [expr {$yx+$Wt/2.0+1.0}]

# ---- tank planes (metal5): tp on the left half, tn its mirror image. A band over the
# cascode drains, a plate over each bank half, a 4 um strip up the outer edge to the
# neg-gm pair and the fixed capacitor, which reach across to it.
foreach s {-1 1} {
  pt m5 [expr {$s*51.5}] 80.0 [expr {$s*1.0}] 83.5
  pt m5 [expr {$s*51.5}] 83.5 [expr {$s*($xbin-0.2)}] [expr {$ybtop+0.3}]
  pt m5 [expr {$s*51.5}] [expr {$ybtop+0.3}] [expr {$s*47.5}] [expr {$ytop-0.5}]
}
# cascode drains (tp, tn) up into the band: metal3 columns, one metal4 bar, via4 array
foreach d {xm3 xm4} {
  set xs {}
  foreach k {-2 -1 0 1 2} {
    set x [expr {$G($d,cx) + $k*1.92}]
    lappend xs $x
    vw m3 $x [expr {$Yc+0.5}] 82.6 0.5
    sq via2 $x [expr {$Yc+1.4}] 0.4
    sq via3 $x 81.75 0.4
  }
  pt m4 [expr {[lindex $xs 0]-0.85}] 80.6 [expr {[lindex $xs end]+0.85}] 82.9
  pt via4 [expr {[lindex $xs 0]-0.5}] 81.0 [expr {[lindex $xs end]+0.5}] 82.5
}

# ---- ncas: both cascodes' gate connectors on one metal4 line, out to the left edge
set yncas [expr {$Yc+2.0}]
foreach d {xm3 xm4} { stack $xncas($d) $yncas 1 4 }
hw m4 -54.0 $xncas(xm4) $yncas 0.6
# ---- nb: the tail's gate connector out to the left edge; up the edge to row C's nb track
set ynb 58.0
stack $xnb $ynb 1 4
hw m4 -54.0 $xnb $ynb 0.6
vw m3 -52.2 $ynb $T(C,nb) 0.4
sq via3 -52.2 $ynb 0.4
sq via3 -52.2 $T(C,nb) 0.4

# ---- vss: a metal2 rail under the tail, the rows' rails, and a metal3 spine up the
# left edge (and its mirror on the right) joining them
set yvss 48.5
hw m2 -54.0 54.0 $yvss 0.5
foreach x {-6.0 -2.0 2.0 6.0} { vw m2 $x $yvss [expr {$Yt-4.4}] 0.8 }
foreach s {-1 1} {
  set x [expr {$s*53.3}]
  vw m3 $x $yvss [expr {$ycc1+1.0}] 0.6
  foreach y [list $yvss $R(A)] { sq via2 $x $y 0.4 }
}
sq via2 -53.3 $R(C) 0.4
hw m2 -54.0 54.0 $R(A) 0.5
hw m2 -54.0 $R(C,xend) $R(C) 0.5
# the pair's ring stub to the spine
hw m2 [lindex $vssP 0] -53.3 [lindex $vssP 1] 0.5
sq via2 -53.3 [lindex $vssP 1] 0.4
# the cascodes' ring bar up to row A's rail
vw m3 0 [expr {$Yc-0.25}] [expr {$R(A)+0.25}] 0.5
sq via2 0 $Yc 0.4
sq via2 0 $R(A) 0.4
# gate resistors' rings (bottom side) and the bias resistor arrays' rings (outer side)
foreach d {xrgp xrgn} {
  set x $G($d,cx); set y [expr {$G($d,cy)-$G($d,gy)}]
  vw m1 $x $yvss $y 0.3
  sq via1 $x $yvss 0.3
  sq m1 $x $yvss 0.44
}
foreach d {xra xrb} s {-1 1} {
  set x [expr {$G($d,cx)+$s*$G($d,gx)}]
  ringv1 $x [expr {$G($d,cy)+3.0}]
  hw m2 $x [expr {$s*53.3}] [expr {$G($d,cy)+3.0}] 0.5
  sq via2 [expr {$s*53.3}] [expr {$G($d,cy)+3.0}] 0.4
}
# ---- vdd: row B's rail to the left edge (the drivers' PMOS are the only vdd devices)
hw m2 -54.0 [expr {$x0-2.0}] $R(B) 0.5
# t0..t2: row B's tracks out over the bank top to the left edge (metal4)
foreach n {t0 t1 t2} { hw m4 -54.0 [expr {$x0-2.0}] $T(B,$n) 0.4 }

# ---- ports, labelled on metal in the top cell
proc lpin {name layer x y {w 0.4}} { set h [expr {$w/2.0}]; pin $name $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
lpin vss m2 -53.7 $yvss
lpin vdd m2 -53.7 $R(B)
lpin vg m4 -53.7 $Yvg
lpin nb m4 -53.7 $ynb
lpin ncas m4 -53.7 $yncas
lpin en m4 -53.7 $T(C,en)
lpin iq m4 -53.7 $T(C,iq)
foreach n {t0 t1 t2} { lpin $n m4 -53.7 $T(B,$n) 0.3 }
lpin tp m5 -49.5 [expr {$ytop-1.5}] 1.6
lpin tn m5 49.5 [expr {$ytop-1.5}] 1.6
lpin inp m3 -30.0 0.5
lpin inn m3 30.0 0.5

# ================================================================ write
select top cell
file mkdir build/gds
gds write build/gds/kt_stage1.gds
puts "layout: wrote build/gds/kt_stage1.gds"
} err]} {
  puts stderr "layout: FAILED: $err"
  exit 1
}
quit -noprompt
