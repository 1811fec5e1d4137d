# device sizes
# name       model          W     L     nf  unit  drain   gate    source
set devices {
  m.XMT      pfet_01v8      864   1     108 12    TAIL    VBP     VDD
  m.XM1      pfet_01v8_lvt  272   0.35  48  4     FN1     INP     TAIL
  m.XM2      pfet_01v8_lvt  272   0.35  48  4     FN2     INN     TAIL
  m.XM7      pfet_01v8      864   1     72  6     FP1     VBS     VDD
  m.XM8      pfet_01v8      864   1     72  6     FP2     VBS     VDD
  m.XM5      pfet_01v8_lvt  576   0.5   48  4     OUTN    GP1     FP1
  m.XM6      pfet_01v8_lvt  576   0.5   48  4     OUTP    GP2     FP2
  m.XM3      nfet_01v8      48    0.3   8   2     OUTN    GN1     FN1
  m.XM4      nfet_01v8      48    0.3   8   2     OUTP    GN2     FN2
  m.XM9      nfet_01v8      120   1     30  6     FN1     VBN     VSS
  m.XM10     nfet_01v8      120   1     30  6     FN2     VBN     VSS
  m.XM11     nfet_01v8      40    1     10  2     FN1     VCMFB   VSS
  m.XM12     nfet_01v8      40    1     10  2     FN2     VCMFB   VSS
  n.XM1      pfet_01v8      96    1     12  12    n.TAIL  VBP     VDD
  n.XM2      pfet_01v8_lvt  20    0.5   4   4     n.FA    FN1     n.TAIL
  n.XM3      pfet_01v8_lvt  20    0.5   4   4     n.FB    FN2     n.TAIL
  n.XM4      nfet_01v8      16    1     4   4     n.FA    VBN     VSS
  n.XM5      nfet_01v8      16    1     4   4     n.FB    VBN     VSS
  n.XM6      nfet_01v8      8     0.5   2   2     GN1     VCN     n.FA
  n.XM7      nfet_01v8      8     0.5   2   2     GN2     VCN     n.FB
  n.XM8      pfet_01v8      16    0.5   2   2     GN1     VCP     n.PA
  n.XM9      pfet_01v8      16    0.5   2   2     GN2     VCP     n.PB
  n.XM10     pfet_01v8      96    1     12  12    n.PA    VBP     VDD
  n.XM11     pfet_01v8      96    1     12  12    n.PB    VBP     VDD
  n.XM12     nfet_01v8      16    1     4   4     n.CA    VBN     VSS
  n.XM13     nfet_01v8      6     0.5   3   3     n.PA    GN2     n.CA
  n.XM14     nfet_01v8      6     0.5   3   3     n.PA    GN1     n.CA
  n.XM15     nfet_01v8      10    0.5   5   5     VDD     VRN     n.CA
  n.XM16     nfet_01v8      16    1     4   4     n.CB    VBN     VSS
  n.XM17     nfet_01v8      6     0.5   3   3     n.PB    GN2     n.CB
  n.XM18     nfet_01v8      6     0.5   3   3     n.PB    GN1     n.CB
  n.XM19     nfet_01v8      10    0.5   5   5     VDD     VRN     n.CB
  p.XM1      nfet_01v8      20    1     5   5     p.TAIL  VBN     VSS
  p.XM2      nfet_01v8      10    0.5   2   2     p.FA    FP1     p.TAIL
  p.XM3      nfet_01v8      10    0.5   2   2     p.FB    FP2     p.TAIL
  p.XM4      pfet_01v8      200   1     25  25    p.FA    VBS     VDD
  p.XM5      pfet_01v8      200   1     25  25    p.FB    VBS     VDD
  p.XM6      pfet_01v8_hvt  100   0.8   10  10    GP1     VCP     p.FA
  p.XM7      pfet_01v8_hvt  100   0.8   10  10    GP2     VCP     p.FB
  p.XM8      nfet_01v8      10    0.5   2   2     GP1     VCN     p.NA
  p.XM9      nfet_01v8      10    0.5   2   2     GP2     VCN     p.NB
  p.XM10     nfet_01v8      20    1     5   5     p.NA    VBN     VSS
  p.XM11     nfet_01v8      20    1     5   5     p.NB    VBN     VSS
  p.XM12     pfet_01v8      120   1     15  15    p.CA    VBP     VDD
  p.XM13     pfet_01v8_lvt  30    0.5   6   6     p.NA    GP2     p.CA
  p.XM14     pfet_01v8_lvt  30    0.5   6   6     p.NA    GP1     p.CA
  p.XM15     pfet_01v8_lvt  50    0.5   10  10    VSS     VRP     p.CA
  p.XM16     pfet_01v8      120   1     15  15    p.CB    VBP     VDD
  p.XM17     pfet_01v8_lvt  30    0.5   6   6     p.NB    GP2     p.CB
  p.XM18     pfet_01v8_lvt  30    0.5   6   6     p.NB    GP1     p.CB
  p.XM19     pfet_01v8_lvt  50    0.5   10  10    VSS     VRP     p.CB
}

# mim capacitors, top plate first
# name       W     L     top     bottom
set capacitors {
  n.XC1      3.5   3.5   GN2     VSS
  n.XC2      3.5   3.5   GN1     VSS
  p.XC1      4     4     GP2     VDD
  p.XC2      4     4     GP1     VDD
}

set ports {VDD VSS INP INN OUTP OUTN VBN VBP VBS VCN VCP VRN VRP VCMFB VNW}

# side 1 and side 2 of every differential net, so that their tracks and trunks mirror
set pairs {
  INP OUTN FN1 FP1 GN1 GP1 n.FA n.PA n.CA p.FA p.NA p.CA
  INN OUTP FN2 FP2 GN2 GP2 n.FB n.PB n.CB p.FB p.NB p.CB
}
proc arrange {nets} {
  global pairs
  set half [expr {[llength $pairs] / 2}]
  set first {}
  set last {}
  foreach net [lrange $pairs 0 [expr {$half - 1}]] { if {$net in $nets} { lappend first $net } }
  foreach net [lrange $pairs $half end] { if {$net in $nets} { set last [linsert $last 0 $net] } }
  set shared {}
  foreach net [lsort $nets] { if {$net ni $pairs} { lappend shared $net } }
  return [concat $first $shared $last]
}

# the supply a net may run beside: VDD for the nets over the n-well, VSS for all others
proc quiet {net} {
  global under
  return [expr {$net in $under ? "VDD" : "VSS"}]
}

# supplies on the side of the row they leave, so that their stubs cross no signal track,
# and a shield at either end of the signals where a main signal ends them
proc order {nets side} {
  global pairs
  set supplies [lsort [lmap net $nets { expr {$net in {VDD VSS} ? $net : [continue]} }]]
  set signals {}
  foreach net [arrange [lmap net $nets { expr {$net in {VDD VSS} ? [continue] : $net} }]] {
    set last [lindex $signals end]
    if {[main $last] && [main $net] && $last in $pairs && $net in $pairs
        && [side $last] != [side $net]} {
      lappend signals [quiet $net]
    }
    lappend signals $net
  }
  if {$signals eq {}} { return $supplies }
  set first [lindex $signals 0]
  set last [lindex $signals end]
  if {[main $first]} { set signals [linsert $signals 0 [quiet $first]] }
  if {[main $last]} { lappend signals [quiet $last] }
  if {$side eq "up"} {
    set ordered [concat $supplies $signals]
  } else {
    set ordered [concat $signals $supplies]
  }
  set merged {}
  foreach net $ordered { if {$net ne [lindex $merged end] } { lappend merged $net } }
  return $merged
}

# a shield of the right supply between a supply track and a main signal track beside it
proc side {net} {
  global pairs
  return [expr {[lsearch -exact $pairs $net] >= [llength $pairs] / 2}]
}
proc main {net} {
  global pairs
  return [expr {($net in $pairs || $net eq "TAIL") && ![string match *.* $net]}]
}
proc guard {nets} {
  set guarded {}
  foreach net $nets {
    set last [lindex $guarded end]
    foreach {supply signal} [list $last $net $net $last] {
      if {$supply in {VDD VSS} && [main $signal] && [quiet $signal] ne $supply} {
        lappend guarded [quiet $signal]
        break
      }
    }
    lappend guarded $net
  }
  return $guarded
}

# rows from the bottom up, each a list of rings: ring net, then its units (dummy: marks a dummy)
proc units {name} {
  global devices
  set index [lsearch -exact $devices $name]
  lassign [lrange $devices [expr {$index + 4}] [expr {$index + 5}]] nf unit
  if {$nf % $unit} { error "$name: $nf fingers are no whole number of $unit-finger units" }
  return [expr {$nf / $unit}]
}
proc repeat {name} { return [lrepeat [units $name] $name] }
proc alternate {a b} {
  set order {}
  for {set i 0} {$i < [units $a]} {incr i} { lappend order $a $b }
  return $order
}
proc centroid {a b} {
  if {[units $a] % 2} { error "$a: a common centroid needs an even number of units" }
  set order {}
  for {set i 0} {$i < [units $a] / 2} {incr i} { lappend order $a $b $b $a }
  return $order
}

set rows [list \
  [list [list {} n.XC2 n.XC1]] \
  [list [list VSS n.XM15 n.XM13 n.XM14 n.XM12 n.XM4 n.XM6 n.XM7 n.XM5 n.XM16 n.XM18 n.XM17 n.XM19]] \
  [list [list n.TAIL n.XM2 n.XM3]] \
  [list [list VDD n.XM10 n.XM8 n.XM1 n.XM9 n.XM11]] \
  [list [list VSS dummy:m.XM9 {*}[alternate m.XM9 m.XM10] dummy:m.XM10]] \
  [list [list VSS dummy:m.XM11 {*}[alternate m.XM11 m.XM12] dummy:m.XM12]] \
  [list [list VSS dummy:m.XM3 {*}[centroid m.XM3 m.XM4] dummy:m.XM4]] \
  [list [list TAIL dummy:m.XM1 {*}[centroid m.XM1 m.XM2] dummy:m.XM2]] \
  [list [list VNW dummy:m.XM5 {*}[centroid m.XM5 m.XM6] dummy:m.XM6]] \
  [list [list VDD dummy:m.XM7 {*}[alternate m.XM7 m.XM8] dummy:m.XM8]] \
  [list [list VDD dummy:m.XMT {*}[repeat m.XMT] dummy:m.XMT]] \
  [list [list VDD p.XM12 p.XM4 p.XM6 p.XM7 p.XM5 p.XM16]] \
  [list [list p.CA p.XM15 p.XM13 p.XM14] [list p.CB p.XM18 p.XM17 p.XM19]] \
  [list [list VSS p.XM10 p.XM8 p.XM2 p.XM1 p.XM3 p.XM9 p.XM11]] \
  [list [list {} p.XC2 p.XC1]] \
]

# spacing, in um
set unit_gap 0.5
set cap_gap 2.0
set ring_x 1.5
set ring_y 0.8
set ring_gap 4.0
set track_pitch 0.8
set channel_min 3.0
set channel_edge 0.8
set well_spacing 1.27
set well_margin 0.6

# nets routed over an n-well on VDD
set under {GP1 GP2 VBP VBS}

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

# the generator's gate contact centre beyond the diffusion edge, and its finger pitch beyond L
proc gate_offset {model} { return [expr {[string match nfet* $model] ? 0.275 : 0.32}] }
set finger_extra 0.29

drc off
snap internal
load ota_core
# without a box the first generated cell reads back as a 5 nm square
box values 0 0 0 0

# generated cells
foreach {name model w l nf unit drain gate source} $devices {
  set device($name) [list $model [expr {double($w) / $nf}] $l $unit $drain $gate $source]
}
foreach {name w l top bottom} $capacitors {
  set device($name) [list cap_mim_m3_1 $w $l 1 $top {} $bottom]
}
set count 0
proc generate {name ring} {
  global device count
  lassign $device([string map {dummy: {}} $name]) model w l fingers drain gate source
  if {[string match dummy:* $name]} {
    lassign [list 2 $ring {} $ring] fingers drain gate source
  }
  # two copies of one cell must not be placed on top of each other
  set instance u[incr count]
  box position [expr {$count * 50}]um -500um
  if {$model eq "cap_mim_m3_1"} {
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l
  } else {
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf $fingers guard 0
  }
  select cell $instance
  lassign [sky130::getbox] x0 y0 x1 y1
  return [dict create instance $instance model $model w $w l $l fingers $fingers \
    drain $drain gate $gate source $source width [expr {$x1 - $x0}] height [expr {$y1 - $y0}]]
}

# placement along each row, centred on the axis
set placed {}
foreach row $rows {
  set x 0.0
  set units {}
  set rings {}
  set half 0.0
  foreach ring $row {
    set start $x
    foreach name [lrange $ring 1 end] {
      set unit [generate $name [lindex $ring 0]]
      set width [dict get $unit width]
      dict set unit x [expr {$x + $ring_x + $width / 2.0}]
      lappend units $unit
      set half [expr {max($half, [dict get $unit height] / 2.0)}]
      set x [expr {$x + $width + ([string match *XC* $name] ? $cap_gap : $unit_gap)}]
    }
    set x [expr {[dict get $unit x] + $width / 2.0 + $ring_x}]
    lappend rings [list [lindex $ring 0] $start $x]
    set x [expr {$x + $ring_gap}]
  }
  set shift [expr {($ring_gap - $x) / 2.0}]
  set shifted {}
  foreach unit $units {
    dict set unit x [expr {[dict get $unit x] + $shift}]
    lappend shifted $unit
  }
  set moved {}
  foreach ring $rings {
    lassign $ring net x0 x1
    lappend moved [list $net [expr {$x0 + $shift}] [expr {$x1 + $shift}]]
  }
  lappend placed [list $shifted $moved $half]
}

# pins: net, x, y from the row centre, the side of the row it leaves by, and its kind
proc pins {row} {
  global ring_y finger_extra
  lassign $row units rings half
  set pins {}
  foreach unit $units {
    dict with unit {
      if {$model eq "cap_mim_m3_1"} {
        # the top plate starts 0.2 um inside the cell, and its via keeps the MIM spacing below it
        lappend pins [list $drain [expr {$x - $width / 2.0 + 0.2 + $l / 2.0}] [expr {-$height / 2.0 - 1.7}] down top]
        lappend pins [list $source [expr {$x + $width / 2.0 - 0.26}] [expr {-$height / 2.0}] down bottom]
      } else {
        # the source rises over a source finger, not beside a drain finger, and clears the drain stub
        set pitch [expr {$l + $finger_extra}]
        set rise [expr {$x - $fingers * $pitch / 2.0}]
        for {set k 2} {$k <= $fingers} {incr k 2} {
          set finger [expr {$x - $fingers * $pitch / 2.0 + $k * $pitch}]
          if {$finger <= $x - 0.4} { set rise $finger }
        }
        lappend pins [list $source $rise [expr {-$w / 2.0 + 0.5}] up strap]
        lappend pins [list $drain [expr {$x + 0.4}] [expr {$w / 2.0 - 0.5}] up strap]
        if {$gate ne {}} {
          lappend pins [list $gate $x [expr {-$w / 2.0 - [gate_offset $model]}] down gate]
        }
      }
    }
  }
  foreach ring $rings {
    lassign $ring net x0 x1
    if {$net eq {}} continue
    lappend pins [list $net [expr {$x0 + 0.6}] [expr {$half + $ring_y}] up ring]
    lappend pins [list $net [expr {$x1 - 0.6}] [expr {$half + $ring_y}] up ring]
  }
  return $pins
}

# channels between rows: first the nets leaving the row below, then those leaving the row above
set channels {}
set bottom 0.0
set row_y {}
for {set i 0} {$i <= [llength $placed]} {incr i} {
  set ends {}
  if {$i > 0} { lappend ends up [expr {$i - 1}] }
  if {$i < [llength $placed]} { lappend ends down $i }
  set halves {}
  foreach {side index} $ends {
    set nets {}
    foreach pin [pins [lindex $placed $index]] {
      lassign $pin net x y leaves
      if {$leaves eq $side} { dict lappend nets $net [list $x $y] }
    }
    # the pins go to the track of a net nearest the row, any other track of it is a shield
    set ordered [guard [order [dict keys $nets] $side]]
    if {$side eq "down"} { set ordered [lreverse $ordered] }
    set half {}
    foreach net $ordered {
      set ends {}
      if {[dict exists $nets $net]} {
        set ends [dict get $nets $net]
        dict unset nets $net
      }
      lappend half [list $net $index $ends]
    }
    if {$side eq "down"} { set half [lreverse $half] }
    lappend halves $half
  }

  # shields between the halves, chosen by the tracks on either side
  if {[llength $halves] == 2 && [llength [lindex $halves 0]] && [llength [lindex $halves 1]]} {
    set below [lindex $halves 0 end 0]
    set above [lindex $halves 1 0 0]
    set shields {}
    if {$below ni {VDD VSS}} { lappend shields [quiet $below] }
    if {$above ni {VDD VSS} && [quiet $above] ni [concat $shields $below]} {
      lappend shields [quiet $above]
    }
    set lower [lindex $halves 0]
    foreach net $shields { lappend lower [list $net [lindex $ends 1] {}] }
    lset halves 0 $lower
    if {[lindex $lower end 0] eq $above && [lindex $halves 1 0 2] eq {}} {
      lset halves 1 [lrange [lindex $halves 1] 1 end]
    }
  }

  set tracks {}
  set t [expr {$bottom + $channel_edge}]
  foreach half $halves {
    foreach track $half {
      lassign $track net index pins
      lappend tracks [list $net $t $index $pins]
      set t [expr {$t + $track_pitch}]
    }
  }
  # room for the n-well under a track of those nets below a well of another net
  set top {}
  foreach track [lreverse $tracks] {
    if {[lindex $track 0] ni [concat $under VDD]} break
    lappend top [lindex $track 0]
  }
  if {$i < [llength $placed] && [llength [lsearch -all -inline -not $top VDD]]} {
    set above [lsort -unique [lmap ring [lindex $placed $i 1] { lindex $ring 0 }]]
    if {[llength $above] > 1 || [lindex $above 0] ni {{} VDD VSS}} { set t [expr {$t + 2 * $track_pitch}] }
  }
  lappend channels $tracks
  set bottom [expr {$bottom + max($channel_min, $t - $track_pitch + $channel_edge - $bottom)}]
  if {$i == [llength $placed]} break
  set outer [expr {[lindex $placed $i 2] + $ring_y + 0.5}]
  lappend row_y [expr {$bottom + $outer}]
  set bottom [expr {$bottom + 2 * $outer}]
}

# devices, straps and guard rings
set right 0.0
foreach row $placed yc $row_y {
  lassign $row units rings half
  foreach unit $units {
    dict with unit {
      select cell $instance
      move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$yc - $height / 2.0}]]um
      if {$model eq "cap_mim_m3_1"} continue
      set pitch [expr {$l + $finger_extra}]
      set first [expr {$x - $fingers * $pitch / 2.0}]
      set last [expr {$x + $fingers * $pitch / 2.0}]
      set source_y [expr {$yc - $w / 2.0 + 0.5}]
      set drain_y [expr {$yc + $w / 2.0 - 0.5}]
      foreach strap [list $source_y $drain_y] {
        rect m2 [expr {$first - 0.2}] [expr {$strap - 0.2}] [expr {$last + 0.2}] [expr {$strap + 0.2}]
      }
      for {set k 0} {$k <= $fingers} {incr k} {
        via1 [expr {$first + $k * $pitch}] [expr {$k % 2 ? $drain_y : $source_y}]
      }
      # the top contacts are strapped too, since a lone one is below the metal1 area rule
      foreach side {-1 1} {
        set bar [expr {$yc + $side * ($w / 2.0 + [gate_offset $model])}]
        rect m1 [expr {$first + 0.17}] [expr {$bar - 0.115}] [expr {$last - 0.17}] [expr {$bar + 0.115}]
      }

      # dummy gates go straight down to the ring, so no supply track runs beside the gate tracks
      if {$gate eq {}} {
        set ring_bottom [expr {$yc - $half - $ring_y}]
        rect m1 [expr {$x - 0.15}] $ring_bottom [expr {$x + 0.15}] [expr {$yc - $w / 2.0 - [gate_offset $model]}]
        square $x $ring_bottom 0.17
        sky130::mcon_draw
      }
    }
  }
  foreach ring $rings {
    lassign $ring net x0 x1
    if {$net eq {}} continue
    set right [expr {max($right, $x1)}]
    box values [grid $x0]um [grid [expr {$yc - $half - $ring_y}]]um \
      [grid $x1]um [grid [expr {$yc + $half + $ring_y}]]um
    if {$net eq "VSS"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
  }
  foreach pin [pins $row] {
    lassign $pin net x y leaves kind
    set y [expr {$yc + $y}]
    switch $kind {
      ring { square $x $y 0.17; sky130::mcon_draw; via1 $x $y; via2 $x $y }
      gate { via1 $x $y; via2 $x $y }
      strap { via2 $x $y }
      top { rect m4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $yc; via3 $x $y }
    }
  }
}

# tracks, with a trunk on the right for every port and every net on more than one track
foreach channel $channels {
  foreach track $channel { lappend on_tracks([lindex $track 0]) [lindex $track 1] }
}
set trunks {}
set trunk_x [expr {$right + 2.0}]
foreach net [arrange [array names on_tracks]] {
  if {[llength $on_tracks($net)] > 1 || $net in $ports} {
    dict set trunks $net $trunk_x
    set trunk_x [expr {$trunk_x + $track_pitch}]
  }
}
set spans {}
foreach channel $channels {
  set span {}
  foreach track $channel {
    lassign $track net t index ends
    set xs {}
    foreach end $ends {
      lassign $end x y
      stub $x [expr {[lindex $row_y $index] + $y}] $t
      via2 $x $t
      lappend xs $x
    }
    if {$xs eq {}} {
      foreach other $channel { foreach end [lindex $other 3] { lappend xs [lindex $end 0] } }
    }
    set xs [lsort -real $xs]
    set x1 [lindex $xs end]
    if {[dict exists $trunks $net]} {
      set x1 [dict get $trunks $net]
      via2 $x1 $t
    }
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$t - 0.2}] [expr {$x1 + 0.2}] [expr {$t + 0.2}]
    lappend span [list $net $t [lindex $xs 0] $x1]
  }
  lappend spans $span
}
dict for {net x} $trunks {
  set levels [lsort -real $on_tracks($net)]
  stub $x [lindex $levels 0] [lindex $levels end]
}

# n-well on VDD under the PMOS cascode gates and their bias
proc well_edges {index} {
  global placed row_y ring_y
  if {$index < 0 || $index >= [llength $placed]} { return {} }
  lassign [lindex $placed $index] units rings half
  set nets [lsort -unique [lmap ring $rings { expr {[lindex $ring 0] eq {} ? [continue] : [lindex $ring 0]} }]]
  if {$nets eq {} || $nets eq "VSS"} { return {} }
  set yc [lindex $row_y $index]
  set reach [expr {$half + $ring_y + 0.265}]
  return [list [expr {$nets eq "VDD"}] [expr {$yc - $reach}] [expr {$yc + $reach}]]
}
set index -1
foreach span $spans {
  incr index
  set runs {}
  set run {}
  foreach track $span {
    if {[lindex $track 0] in [concat $under VDD]} { lappend run $track; continue }
    if {$run ne {}} { lappend runs $run }
    set run {}
  }
  if {$run ne {}} { lappend runs $run }
  set below [well_edges [expr {$index - 1}]]
  set above [well_edges $index]
  set strips {}
  foreach run $runs {
    if {![llength [lmap track $run { expr {[lindex $track 0] in $under ? 1 : [continue]} }]]} continue
    set y0 [expr {[lindex $run 0 1] - $well_margin}]
    set y1 [expr {[lindex $run end 1] + $well_margin}]
    set x0 [tcl::mathfunc::min {*}[lmap track $run { lindex $track 2 }]]
    set x1 [tcl::mathfunc::max {*}[lmap track $run { lindex $track 3 }]]
    if {$below ne {} && $y0 - [lindex $below 2] < $well_spacing} {
      if {![lindex $below 0]} continue
      set y0 [lindex $below 2]
    }
    if {$above ne {} && [lindex $above 1] - $y1 < $well_spacing} {
      if {![lindex $above 0]} continue
      set y1 [lindex $above 1]
    }
    lappend strips [list $y0 $y1 [expr {$x0 - $well_margin}] [expr {$x1 + $well_margin}]]
  }

  # strips closer than the well spacing become one
  set merged {}
  foreach strip [lsort -real -index 0 $strips] {
    set last [lindex $merged end]
    if {$last ne {} && [lindex $strip 0] - [lindex $last 1] < $well_spacing} {
      lset merged end [list [lindex $last 0] [expr {max([lindex $last 1], [lindex $strip 1])}] \
        [expr {min([lindex $last 2], [lindex $strip 2])}] [expr {max([lindex $last 3], [lindex $strip 3])}]]
    } else {
      lappend merged $strip
    }
  }
  foreach strip $merged {
    lassign $strip y0 y1 x0 x1
    rect nwell $x0 $y0 $x1 $y1
  }
}
foreach net $under {
  set levels [lsort -real $on_tracks($net)]
  set x [dict get $trunks $net]
  rect nwell [expr {$x - $well_margin}] [expr {[lindex $levels 0] - $well_margin}] \
    [expr {$x + $well_margin}] [expr {[lindex $levels end] + $well_margin}]
}

# port labels on the trunks
foreach net $ports {
  square [dict get $trunks $net] [lindex [lsort -real $on_tracks($net)] 0] 0.2
  label $net c m3
  port make
}

select clear
file mkdir build/layout
gds write build/layout/ota_core.gds
quit -noprompt
