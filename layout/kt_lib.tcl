# kt_lib: layout helpers for kowtune's blocks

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
# a square port label of side w centred at (x, y)
proc lpin {name layer x y {w 0.4}} { set h [expr {$w/2.0}]; pin $name $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# Mirrored drawing: with ::MS at 1 the m-forms draw as the plain ones; at -1 they draw
# the mirror image about x = 0 (a block draws one half and its mirror with the same code)
set MS 1
proc mx {x} { expr {$::MS*$x} }
proc mpt {layer x1 y1 x2 y2} { pt $layer [mx $x1] $y1 [mx $x2] $y2 }
proc mvw {layer x y1 y2 w} { vw $layer [mx $x] $y1 $y2 $w }
proc mhw {layer x1 x2 y w} { hw $layer [mx $x1] [mx $x2] $y $w }
proc msq {layer x y s} { sq $layer [mx $x] $y $s }
proc mstack {x y a b} { stack [mx $x] $y $a $b }
proc mringv1 {x y} { ringv1 [mx $x] $y }
proc mvarr {v x1 y1 x2 y2} { varr $v [mx $x1] $y1 [mx $x2] $y2 }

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
proc sv1 {inst i y1 y2 {paint pt}} {
  set x [sx $inst $i]
  $paint m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
  $paint via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}
# gate bar on m1 across the top (side 1) or bottom (side 0) pads of the listed fingers,
# at distance d from the strip ends (bar t wide), with a stub from each pad
proc gbar {inst side fingers x1 x2 {d 0.6} {t 0.3} {paint pt}} {
  global G
  set h $G($inst,padh)
  if {$side} { set y0 [ytop $inst]; set s 1 } else { set y0 [ybot $inst]; set s -1 }
  set ya [expr {$y0 + $s*$d}]; set yb [expr {$y0 + $s*($d+$t)}]
  $paint m1 $x1 $ya $x2 $yb
  foreach j $fingers {
    set x [fx $inst $j]
    $paint m1 [expr {$x-$h}] [expr {$y0 + $s*0.16}] [expr {$x+$h}] $yb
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

# mirror instance inst left-right, its bounding box centred at (cx, cy) again: drawn with
# the m-forms at ::MS = -1 from an unmirrored twin's geometry, it is that twin's mirror image
proc flipx {inst cx cy} {
  select cell $inst; sideways; select clear
  placec $inst $cx $cy
}
# mirrored forms of sv1 and gbar (the geometry read from inst, drawn through mx)
proc msv1 {inst i y1 y2} { sv1 $inst $i $y1 $y2 mpt }
proc mgbar {inst side fingers x1 x2 {d 0.6} {t 0.3}} { gbar $inst $side $fingers $x1 $x2 $d $t mpt }

# ---------------------------------------------------------------- device rows
# Small devices stand in rows. Each row has a supply rail (metal2) under it that
# the guard rings tie to, and a channel of metal4 tracks above it, one a net.
# Each device brings its terminals up on metal3 stubs to the tracks: the source
# strips (even) left of its guard ring, the drain strips (odd) right of it, the
# gate at its centre. A terminal on the row's supply net goes down to the rail.
# T(row,net) = track y; R(row) = rail y, R(row,net) = rail net.
proc rdev {row inst type wf l nf cx gnet snet dnet {sw 0.4}} {
  global G T R TW
  set cy $R($row,cy)
  mos $inst $type $wf $l $nf $cx $cy guard 1 viagb 100
  set gx $G($inst,gx); set gy $G($inst,gy)
  set yt [ytop $inst]; set yb [ybot $inst]
  set xs [expr {$cx-$gx-0.5-$sw/2.0}]; set xd [expr {$cx+$gx+0.5+$sw/2.0}]
  # ring to rail
  vw m1 $cx [expr {$cy-$gy}] $R($row) 0.3
  sq via1 $cx $R($row) 0.3
  sq m1 $cx $R($row) 0.44
  # source / drain bands
  # via1 rows (contacts) and the metal2 bands around them (0.03 larger)
  if {$nf == 1} {
    # a switch (sw > 0.4) takes its via1 along the whole strip
    set h [expr {$sw > 0.4 ? $wf/2.0-0.12 : min($wf/2.0-0.06, 0.4)}]
    set sc [list [expr {$cy-$h}] [expr {$cy+$h}]]; set dc $sc
  } else {
    # (a switch's wide band keeps 0.28 um from the gate's lower metal2 bar)
    set sc [list [expr {$yb+($sw > 0.4 ? 0.2 : 0.06)}] [expr {$cy-0.18}]]; set dc [list [expr {$cy+0.18}] [expr {$yt-0.06}]]
  }
  for {set i 0} {$i <= $nf} {incr i} {
    if {$i % 2 == 0} { sv1 $inst $i {*}$sc } else { sv1 $inst $i {*}$dc }
  }
  set sb [list [expr {[lindex $sc 0]-0.03}] [expr {[lindex $sc 1]+0.03}]]
  set db [list [expr {[lindex $dc 0]-0.03}] [expr {[lindex $dc 1]+0.03}]]
  set e [expr {$nf == 1 ? 0.13 : 0.16}]
  set hs [expr {$sw/2.0}]
  pt m2 [expr {$xs-$hs}] [lindex $sb 0] [expr {[sx $inst [expr {$nf - ($nf % 2)}]]+$e}] [lindex $sb 1]
  pt m2 [expr {[sx $inst 1]-$e}] [lindex $db 0] [expr {$xd+$hs}] [lindex $db 1]
  foreach net [list $snet $dnet] x [list $xs $xd] b [list $sb $db] t {s d} {
    set ym [expr {([lindex $b 0]+[lindex $b 1])/2.0}]
    if {$net eq $R($row,net)} {
      vw m2 $x $R($row) [lindex $b 1] 0.4
    } else {
      if {$sw <= 0.4} {
      vw m3 $x $ym $T($row,$net) 0.4
      sq via2 $x $ym 0.4
      sq m2 $x $ym 0.54
      sq via3 $x $T($row,$net) 0.4
      } else {
      # a stub of width sw: via2 over the band's height (at least 0.4), metal3 up to
      # the track, via3 over the track's width; cuts recorded for the budgets
      set yv1 [expr {[lindex $b 0]+0.045}]; set yv2 [expr {[lindex $b 1]-0.045}]
      if {$yv2 - $yv1 < 0.28} { error "layout: $inst: its band is too short for a via2 stub" }
      vw m3 $x [lindex $b 0] [expr {$T($row,$net)+$TW($row,$net)/2.0}] $sw
      set G($inst,$t,n2) [varr via2 [expr {$x-$hs+0.07}] $yv1 [expr {$x+$hs-0.07}] $yv2]
      set hy [expr {$TW($row,$net)/2.0-0.07}]
      set G($inst,$t,n3) [varr via3 [expr {$x-$hs+0.07}] [expr {$T($row,$net)-$hy}] [expr {$x+$hs-0.07}] [expr {$T($row,$net)+$hy}]]
      set G($inst,$t,l3) [expr {abs($T($row,$net)-$ym)}]
      set G($inst,$t,x) $x
      }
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
# row: centre y, supply net, tracks (nets bottom up, "net" or "net:width", 0.4 by default,
# 0.5 apart); rail below the tallest ring
proc row {row cy railnet gymax tracks} {
  global T R TW
  set R($row,cy) $cy
  set R($row,net) $railnet
  set R($row) [expr {$cy-$gymax-0.9}]
  set y [expr {$cy+$gymax+1.0}]
  foreach tk $tracks {
    lassign [split $tk :] n w
    if {$w eq ""} { set w 0.4 }
    set TW($row,$n) $w
    set T($row,$n) [expr {$y+$w/2.0}]
    set y [expr {$y+$w+0.5}]
  }
  set R($row,top) $y
  set R($row,xs) {}
}
# draw a row's rail and tracks from x1 to x2
proc rowwires {row x1 x2} {
  global T R TW
  hw m2 $x1 $x2 $R($row) 0.5
  foreach k [array names T "$row,*"] { hw m4 $x1 $x2 $T($k) $TW($k) }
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


# ---------------------------------------------------------------- resistance and density
# Sheet resistances (ohm/sq) and cut resistances (ohm a cut) of Magic's sky130A extraction
# rules (typical); a poly contact (licon on poly) 152 ohm. Current-density limits of the
# kit's technology LEF (sky130_fd_sc_hd nom, Tj 90 C; signoff notes, "Layout and
# extraction"): mA per um of width, mA a cut.
array set RSH {poly 48.2 m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029}
array set RCUT {licon 152.0 mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38}
array set JMAX {m1 2.8 m2 2.8 m3 6.8 m4 6.8 m5 10.17}
array set JCUT {mcon 0.36 via1 0.29 via2 0.48 via3 0.48 via4 2.49}
# the cuts that Magic writes into a via area (its tech file's squares-grid: border, cut, space)
array set CUTG {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}
proc ncut1 {v len} {
  lassign $::CUTG($v) b c s
  expr {max(0, int(floor(($len - 2*$b + $s)/($c + $s) + 1e-6)))}
}
proc ncuts {v w h} { expr {[ncut1 $v $w]*[ncut1 $v $h]} }
# resistance of a strap (len along the current, wid across it), of n cuts in parallel
proc rs {layer len wid} { expr {$::RSH($layer)*double($len)/$wid} }
proc rv {v n} {
  if {$n < 1} { error "layout: a $v array without a cut" }
  expr {$::RCUT($v)/double($n)}
}
proc par {args} { set g 0.0; foreach r $args { set g [expr {$g + 1.0/$r}] }; expr {1.0/$g} }
# a via area: paints it and returns its cut count
proc varr {v x1 y1 x2 y2} {
  pt $v $x1 $y1 $x2 $y2
  ncuts $v [expr {abs($x2-$x1)}] [expr {abs($y2-$y1)}]
}
# density checks: a strap of layer and width wid (um) carrying i mA; an array of n cuts
proc jw {what layer wid i} {
  set j [expr {$i/double($wid)}]
  puts [format "layout: density %-34s %s %5.2f um  %6.3f mA  %5.2f mA/um (limit %.2f)" $what $layer $wid $i $j $::JMAX($layer)]
  if {$j > $::JMAX($layer)} { error "layout: $what: $i mA in $wid um of $layer is over the kit's $::JMAX($layer) mA/um" }
}
proc jv {what v n i} {
  if {$n < 1} { error "layout: $what: a $v array without a cut" }
  set j [expr {$i/double($n)}]
  puts [format "layout: density %-34s %s %3d cuts %6.3f mA  %5.3f mA a cut (limit %.2f)" $what $v $n $i $j $::JCUT($v)]
  if {$j > $::JCUT($v)} { error "layout: $what: $i mA over $n $v cuts is over the kit's $::JCUT($v) mA a cut" }
}
proc budget {what r max} {
  puts [format "layout: budget  %-44s %6.2f ohm (budget %.2f)" $what $r $max]
  if {$r > $max} { error "layout: $what is $r ohm, over its budget of $max ohm" }
}

# ---------------------------------------------------------------- output
# write the top cell to build/gds/CELL.gds and say so (make layout looks for the line)
proc writegds {cell} {
  select top cell
  file mkdir build/gds
  gds write build/gds/$cell.gds
  puts "layout: wrote build/gds/$cell.gds"
}
