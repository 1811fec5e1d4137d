# ota_core: ota_main with boost_n and boost_p, drawn from the kit's device generators

# device sizes
# name       model          W     L     nf  unit  drain   gate    source
set devices {
  m.XMT      pfet_01v8      288   1     36  6     TAIL    VBP     VDD
  m.XM1      pfet_01v8_lvt  80    0.5   16  4     FN1     INP     TAIL
  m.XM2      pfet_01v8_lvt  80    0.5   16  4     FN2     INN     TAIL
  m.XM7      pfet_01v8      176   1     22  2     FP1     VBP     VDD
  m.XM8      pfet_01v8      176   1     22  2     FP2     VBP     VDD
  m.XM5      pfet_01v8_lvt  192   0.35  16  2     OUTN    GP1     FP1
  m.XM6      pfet_01v8_lvt  192   0.35  16  2     OUTP    GP2     FP2
  m.XM3      nfet_01v8      24    0.3   4   2     OUTN    GN1     FN1
  m.XM4      nfet_01v8      24    0.3   4   2     OUTP    GN2     FN2
  m.XM9      nfet_01v8      120   1     30  6     FN1     VBN     VSS
  m.XM10     nfet_01v8      120   1     30  6     FN2     VBN     VSS
  m.XM11     nfet_01v8      40    1     10  2     FN1     VCMFB   VSS
  m.XM12     nfet_01v8      40    1     10  2     FN2     VCMFB   VSS
  n.XM1      pfet_01v8      32    1     4   4     n.TAIL  VBP     VDD
  n.XM2      pfet_01v8_lvt  10    0.5   2   2     n.FA    FN1     n.TAIL
  n.XM3      pfet_01v8_lvt  10    0.5   2   2     n.FB    FN2     n.TAIL
  n.XM4      nfet_01v8      16    1     4   4     n.FA    VBN     VSS
  n.XM5      nfet_01v8      16    1     4   4     n.FB    VBN     VSS
  n.XM6      nfet_01v8      8     0.5   2   2     GN1     VCN     n.FA
  n.XM7      nfet_01v8      8     0.5   2   2     GN2     VCN     n.FB
  n.XM8      pfet_01v8      16    0.5   2   2     GN1     VCP     n.PA
  n.XM9      pfet_01v8      16    0.5   2   2     GN2     VCP     n.PB
  n.XM10     pfet_01v8      32    1     4   4     n.PA    VBP     VDD
  n.XM11     pfet_01v8      32    1     4   4     n.PB    VBP     VDD
  n.XM12     nfet_01v8      16    1     4   4     n.CA    VBN     VSS
  n.XM13     nfet_01v8      6     0.5   3   3     n.PA    GN2     n.CA
  n.XM14     nfet_01v8      6     0.5   3   3     n.PA    GN1     n.CA
  n.XM15     nfet_01v8      10    0.5   5   5     VDD     VRN     n.CA
  n.XM16     nfet_01v8      16    1     4   4     n.CB    VBN     VSS
  n.XM17     nfet_01v8      6     0.5   3   3     n.PB    GN2     n.CB
  n.XM18     nfet_01v8      6     0.5   3   3     n.PB    GN1     n.CB
  n.XM19     nfet_01v8      10    0.5   5   5     VDD     VRN     n.CB
  p.XM1      nfet_01v8      16    1     4   4     p.TAIL  VBN     VSS
  p.XM2      nfet_01v8      8     0.5   2   2     p.FA    FP1     p.TAIL
  p.XM3      nfet_01v8      8     0.5   2   2     p.FB    FP2     p.TAIL
  p.XM4      pfet_01v8      32    1     4   4     p.FA    VBP     VDD
  p.XM5      pfet_01v8      32    1     4   4     p.FB    VBP     VDD
  p.XM6      pfet_01v8      16    0.5   2   2     GP1     VCP     p.FA
  p.XM7      pfet_01v8      16    0.5   2   2     GP2     VCP     p.FB
  p.XM8      nfet_01v8      8     0.5   2   2     GP1     VCN     p.NA
  p.XM9      nfet_01v8      8     0.5   2   2     GP2     VCN     p.NB
  p.XM10     nfet_01v8      16    1     4   4     p.NA    VBN     VSS
  p.XM11     nfet_01v8      16    1     4   4     p.NB    VBN     VSS
  p.XM12     pfet_01v8      32    1     4   4     p.CA    VBP     VDD
  p.XM13     pfet_01v8_lvt  10    0.5   2   2     p.NA    GP2     p.CA
  p.XM14     pfet_01v8_lvt  10    0.5   2   2     p.NA    GP1     p.CA
  p.XM15     pfet_01v8_lvt  20    0.5   4   4     VSS     VRP     p.CA
  p.XM16     pfet_01v8      32    1     4   4     p.CB    VBP     VDD
  p.XM17     pfet_01v8_lvt  10    0.5   2   2     p.NB    GP2     p.CB
  p.XM18     pfet_01v8_lvt  10    0.5   2   2     p.NB    GP1     p.CB
  p.XM19     pfet_01v8_lvt  20    0.5   4   4     VSS     VRP     p.CB
}

# mim capacitors, top plate first
# name       W     L     top     bottom
set capacitors {
  n.XC1      3.5   3.5   GN2     VSS
  n.XC2      3.5   3.5   GN1     VSS
  p.XC1      4     4     GP2     VDD
  p.XC2      4     4     GP1     VDD
}

set ports {VDD VSS INP INN OUTP OUTN VBN VBP VCN VCP VRN VRP VCMFB}

# rows from the bottom up, each a list of rings: ring net then its units
proc alternate {a b count} {
  set units {}
  for {set i 0} {$i < $count} {incr i} {lappend units $a $b}
  return $units
}
proc centroid {a b count} {
  set units {}
  for {set i 0} {$i < $count / 2} {incr i} {lappend units $a $b $b $a}
  return $units
}

set rows [list \
  [list [list VSS n.XM15 n.XM13 n.XM14 n.XM12 n.XM4 n.XM6 n.XM7 n.XM5 n.XM16 n.XM18 n.XM17 n.XM19]] \
  [list [list n.TAIL n.XM2 n.XM3]] \
  [list [list VDD n.XM10 n.XM8 n.XM1 n.XM9 n.XM11]] \
  [list [list VSS dummy:m.XM9 {*}[alternate m.XM9 m.XM10 5] dummy:m.XM10]] \
  [list [list VSS dummy:m.XM11 {*}[alternate m.XM11 m.XM12 5] dummy:m.XM12]] \
  [list [list VSS dummy:m.XM3 {*}[centroid m.XM3 m.XM4 2] dummy:m.XM4]] \
  [list [list TAIL dummy:m.XM1 {*}[centroid m.XM1 m.XM2 4] dummy:m.XM2]] \
  [list [list VDD dummy:m.XM5 {*}[centroid m.XM5 m.XM6 8] dummy:m.XM6]] \
  [list [list VDD dummy:m.XM7 {*}[alternate m.XM7 m.XM8 11] dummy:m.XM8]] \
  [list [list VDD dummy:m.XMT m.XMT m.XMT m.XMT m.XMT m.XMT m.XMT dummy:m.XMT]] \
  [list [list VDD p.XM12 p.XM4 p.XM6 p.XM7 p.XM5 p.XM16]] \
  [list [list p.CA p.XM15 p.XM13 p.XM14] [list p.CB p.XM18 p.XM17 p.XM19]] \
  [list [list VSS p.XM10 p.XM8 p.XM2 p.XM1 p.XM3 p.XM9 p.XM11]] \
  [list [list {} n.XC2 p.XC2 p.XC1 n.XC1]] \
]

# spacing
set unit_gap 0.5
set cap_gap 2.0
set ring_x 1.5
set ring_y 0.8
set ring_gap 4.0
set track_pitch 0.8
set channel_min 3.0
set edge 0.8

# painting
proc grid {value} { return [expr {round($value * 200) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
  box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
  paint $layer
}
proc square {x y size} {
  set half [expr {$size / 2.0}]
  box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
    [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}
proc via1 {x y} { square $x $y 0.26; sky130::via1_draw }
proc via2 {x y} {
  square $x $y 0.28; sky130::via2_draw
  rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via3 {x y} {
  square $x $y 0.32; paint via3
  rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc stub {x y0 y1} {
  if {abs($y1 - $y0) < 0.4} {
    set y0 [expr {($y0 + $y1) / 2.0 - 0.2}]
    set y1 [expr {$y0 + 0.4}]
  }
  rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}

drc off
snap internal
load ota_core
box values 0 0 0 0

# generated cells
foreach {name model w l nf unit drain gate source} $devices {
  set device($name) [list $model $w $l $nf $unit $drain $gate $source]
}
foreach {name w l top bottom} $capacitors {
  set device($name) [list cap_mim_m3_1 $w $l 1 1 $top {} $bottom]
}
set count 0
proc generate {name ring} {
  global device count
  lassign $device([string map {dummy: {}} $name]) model w l nf unit drain gate source
  if {[string match dummy:* $name]} {
    lassign [list 2 $ring $ring $ring] unit drain gate source
  }
  set instance u[incr count]
  box position [expr {$count * 50}]um -500um
  if {$model eq "cap_mim_m3_1"} {
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l
  } else {
    magic::gencell sky130::sky130_fd_pr__$model $instance w [expr {double($w) / $nf}] l $l nf $unit guard 0
  }
  select cell $instance
  lassign [sky130::getbox] x0 y0 x1 y1
  return [list $instance $model [expr {double($w) / $nf}] $l $unit $drain $gate $source \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# placement along each row, centred on the axis
set placed {}
set row_index 0
foreach row $rows {
  set x 0.0
  set units {}
  set rings {}
  set half 0.0
  foreach ring $row {
    set ring_net [lindex $ring 0]
    set first $x
    foreach name [lrange $ring 1 end] {
      set entry [generate $name $ring_net]
      set width [lindex $entry 8]
      lappend units [list {*}$entry [expr {$x + $ring_x + $width / 2.0}]]
      set x [expr {$x + $width + ([string match *XC* $name] ? $cap_gap : $unit_gap)}]
      set half [expr {max($half, [lindex $entry 9] / 2.0)}]
    }
    set x [expr {[lindex $units end 10] + [lindex $units end 8] / 2.0 + $ring_x}]
    lappend rings [list $ring_net $first $x]
    set x [expr {$x + $ring_gap}]
  }
  set shift [expr {-($x - $ring_gap) / 2.0}]
  lappend placed [list $units $rings $shift $half]
}

# pins: net, x, y from the row centre, up or down
set row_pins {}
foreach row $placed {
  lassign $row units rings shift half
  set pins {}
  foreach unit $units {
    lassign $unit instance model w l nf drain gate source width height xc
    set xc [expr {$xc + $shift}]
    if {$model eq "cap_mim_m3_1"} {
      lappend pins [list $drain [expr {$xc - $width / 2.0 + 0.2 + $l / 2.0}] [expr {-$height / 2.0 - 1.7}] down top]
      lappend pins [list $source [expr {$xc + $width / 2.0 - 0.26}] [expr {-$height / 2.0}] down bottom]
      continue
    }
    lappend pins [list $source [expr {$xc - 0.4}] [expr {-$w / 2.0 + 0.5}] up]
    lappend pins [list $drain [expr {$xc + 0.4}] [expr {$w / 2.0 - 0.5}] up]
    set pad [expr {[string match nfet* $model] ? 0.275 : 0.32}]
    lappend pins [list $gate $xc [expr {-$w / 2.0 - $pad}] down]
  }
  foreach ring $rings {
    lassign $ring net x0 x1
    if {$net eq {}} continue
    foreach x [list [expr {$x0 + 0.6}] [expr {$x1 - 0.6}]] {
      lappend pins [list $net [expr {$x + $shift}] [expr {$half + $ring_y}] up ring]
    }
  }
  lappend row_pins $pins
}

# channels: nets going up from the row below, then nets coming down from the row above
set channels {}
for {set i 0} {$i <= [llength $placed]} {incr i} {
  set up {}
  set down {}
  if {$i > 0} {
    foreach pin [lindex $row_pins [expr {$i - 1}]] {
      if {[lindex $pin 3] eq "up" && [lsearch $up [lindex $pin 0]] < 0} { lappend up [lindex $pin 0] }
    }
  }
  if {$i < [llength $placed]} {
    foreach pin [lindex $row_pins $i] {
      if {[lindex $pin 3] eq "down" && [lsearch $down [lindex $pin 0]] < 0} { lappend down [lindex $pin 0] }
    }
  }
  lappend channels [list [lsort $up] [lsort $down]]
}

# vertical stacking
set y 0.0
set track_y {}
set row_y {}
for {set i 0} {$i <= [llength $placed]} {incr i} {
  lassign [lindex $channels $i] up down
  set tracks {}
  set t [expr {$y + $edge}]
  foreach net $up {
    lappend tracks $net $t up
    set t [expr {$t + $track_pitch}]
  }
  foreach net $down {
    lappend tracks $net $t down
    set t [expr {$t + $track_pitch}]
  }
  set height [expr {max($channel_min, $t - $track_pitch + $edge - $y)}]
  lappend track_y $tracks
  set y [expr {$y + $height}]
  if {$i == [llength $placed]} break
  set half [lindex $placed $i 3]
  set outer [expr {$half + $ring_y + 0.5}]
  lappend row_y [expr {$y + $outer}]
  set y [expr {$y + 2 * $outer}]
}

# devices and guard rings
set right 0.0
foreach row $placed pins $row_pins yc $row_y {
  lassign $row units rings shift half
  foreach unit $units {
    lassign $unit instance model w l nf drain gate source width height xc
    set xc [expr {$xc + $shift}]
    select cell $instance
    move to [grid [expr {$xc - $width / 2.0}]]um [grid [expr {$yc - $height / 2.0}]]um
    if {$model eq "cap_mim_m3_1"} continue
    set pitch [expr {$l + 0.29}]
    set first [expr {$xc - $nf * $pitch / 2.0}]
    set last [expr {$xc + $nf * $pitch / 2.0}]
    set sy [expr {$yc - $w / 2.0 + 0.5}]
    set dy [expr {$yc + $w / 2.0 - 0.5}]
    rect m2 [expr {$first - 0.2}] [expr {$sy - 0.2}] [expr {$last + 0.2}] [expr {$sy + 0.2}]
    rect m2 [expr {$first - 0.2}] [expr {$dy - 0.2}] [expr {$last + 0.2}] [expr {$dy + 0.2}]
    for {set k 0} {$k <= $nf} {incr k} {
      via1 [expr {$first + $k * $pitch}] [expr {$k % 2 ? $dy : $sy}]
    }
    set pad [expr {[string match nfet* $model] ? 0.275 : 0.32}]
    set gy [expr {$yc - $w / 2.0 - $pad}]
    foreach bar [list $gy [expr {$yc + $w / 2.0 + $pad}]] {
      rect m1 [expr {$first + 0.17}] [expr {$bar - 0.115}] [expr {$last - 0.17}] [expr {$bar + 0.115}]
    }
    via1 $xc $gy
  }
  foreach ring $rings {
    lassign $ring net x0 x1
    if {$net eq {}} continue
    set x0 [expr {$x0 + $shift}]
    set x1 [expr {$x1 + $shift}]
    set right [expr {max($right, $x1)}]
    box values [grid $x0]um [grid [expr {$yc - $half - $ring_y}]]um \
      [grid $x1]um [grid [expr {$yc + $half + $ring_y}]]um
    if {$net in {VSS}} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
  }
  foreach pin $pins {
    lassign $pin net x y direction kind
    set y [expr {$yc + $y}]
    if {$kind eq "ring"} {
      square $x $y 0.17
      sky130::mcon_draw
      via1 $x $y
    } elseif {$kind eq "top"} {
      rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $yc
      via3 $x $y
      continue
    } elseif {$kind eq "bottom"} {
      continue
    }
    via2 $x $y
  }
}

# tracks, and trunks on the right for nets on more than one track
set trunk_x [expr {$right + 2.0}]
foreach tracks $track_y {
  foreach {net t side} $tracks { lappend on_tracks($net) $t }
}
set trunks {}
foreach net [lsort [array names on_tracks]] {
  if {[llength $on_tracks($net)] > 1 || $net in $ports} {
    dict set trunks $net $trunk_x
    set trunk_x [expr {$trunk_x + $track_pitch}]
  }
}
foreach tracks $track_y pins_below [concat {{}} $row_pins] pins_above [concat $row_pins {{}}] \
    yc_below [concat {{}} $row_y] yc_above [concat $row_y {{}}] {
  foreach {net t side} $tracks {
    set xs {}
    foreach pin $pins_below {
      lassign $pin pin_net x y direction
      if {$pin_net eq $net && $direction eq "up" && $side eq "up"} {
        lappend xs $x
        stub $x [expr {$yc_below + $y}] $t
        via2 $x $t
      }
    }
    foreach pin $pins_above {
      lassign $pin pin_net x y direction
      if {$pin_net eq $net && $direction eq "down" && $side eq "down"} {
        lappend xs $x
        stub $x [expr {$yc_above + $y}] $t
        via2 $x $t
      }
    }
    set xs [lsort -real $xs]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    if {[dict exists $trunks $net]} {
      set x1 [dict get $trunks $net]
      via2 $x1 $t
    }
    rect m2 [expr {$x0 - 0.2}] [expr {$t - 0.2}] [expr {$x1 + 0.2}] [expr {$t + 0.2}]
  }
}
dict for {net x} $trunks {
  set ts [lsort -real $on_tracks($net)]
  stub $x [lindex $ts 0] [lindex $ts end]
}

# port labels on the trunks
foreach net $ports {
  set x [dict get $trunks $net]
  set t [lindex [lsort -real $on_tracks($net)] 0]
  square $x $t 0.2
  label $net c m3
  port make
}

select clear
file mkdir build/layout
gds write build/layout/ota_core.gds
quit -noprompt
