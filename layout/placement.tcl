# Device columns, channels of met1 tracks, met2 drops and met3 row wires for sram_row

set track_pitch 0.46
set drop_half 0.14
set kinds {p sky130_fd_pr__pfet_01v8 h sky130_fd_pr__pfet_01v8_hvt
           n sky130_fd_pr__nfet_01v8 l sky130_fd_pr__nfet_01v8_lvt}

# Gated supplies are packed and given gaps after every other net, so that
# moving a source onto one leaves the signal tracks where they were.
set late_nets {vddr}

proc units {value} { return [expr {round($value * 200)}] }

proc late_last {nets} {
  set early [lmap net $nets { if {$net in $::late_nets} continue; set net }]
  set late [lmap net $nets { if {$net ni $::late_nets} continue; set net }]
  return [concat $early $late]
}

proc paint_box {layer x0 y0 x1 y1} {
  box values [units $x0] [units $y0] [units $x1] [units $y1]
  paint $layer
}

proc is_pfet {kind} { return [expr {$kind in {p h}}] }

# One kit device of each size, reused by every instance
proc device_def {kind w l} {
  set key $kind/$w/$l
  if {![info exists ::device_defs($key)]} {
    set generator [dict get $::kinds $kind]
    set contacts [expr {[is_pfet $kind] ? {topc 0 botc 1} : {topc 1 botc 0}}]
    box values 0 0 0 0
    magic::gencell sky130::$generator scratch_device w $w l $l nf 1 guard 0 {*}$contacts
    set ::device_defs($key) [instance list celldef scratch_device]
    select cell scratch_device
    delete
  }
  return $::device_defs($key)
}

proc via1_at {x y} {
  paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  if {$::drop_half < 0.13} {
    paint_box metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  }
}

proc via2_at {x y {net ""}} {
  if {$net ne ""} { lappend ::wire_x([cellname list self]/$net) $x }
  paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
  paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc drop {x y0 y1} {
  paint_box metal2 [expr {$x - $::drop_half}] [expr {min($y0, $y1) - 0.16}] \
      [expr {$x + $::drop_half}] [expr {max($y0, $y1) + 0.16}]
}

# Half the room a column takes, enough for a drop in the gap beside it.
# Threshold-adjust layers need the wider spacing.
proc half_width {column} {
  set half 0.62
  foreach device $column {
    if {$device eq ""} continue
    lassign $device name kind w l
    set half [expr {max($half, $l / 2.0 + 0.145 + 0.14 + 0.14 + 0.14)}]
    if {$kind in {h l}} { set half [expr {max($half, 0.85)}] }
  }
  return $half
}

# Pins as {net x channel device}; their heights follow once the channels are sized
proc column_pins {columns left} {
  set pins {}
  set gaps {}
  set x $left
  foreach {pfet nfet} $columns {
    set half [half_width [list $pfet $nfet]]
    set x [expr {$x + $half}]
    foreach device [list $pfet $nfet] {
      if {$device eq ""} continue
      lassign $device name kind w l drain gate source
      set offset [expr {$l / 2.0 + 0.145}]
      set side [expr {[is_pfet $kind] ? "top" : "bottom"}]
      lappend pins [list $gate $x middle $device]
      lappend pins [list $drain [expr {$x - $offset}] $side $device]
      lappend pins [list $source [expr {$x + $offset}] $side $device]
    }
    lappend ::column_x $x
    set x [expr {$x + $half}]
    lappend gaps $x
  }
  return [list $pins $gaps $x]
}

# Packs tracks into slots, nearest the devices first, sharing a slot where
# the spans leave room
proc pack {spans} {
  set slots {}
  set place [dict create]
  foreach net [late_last [lsort [dict keys $spans]]] {
    lassign [dict get $spans $net] x0 x1
    set index 0
    foreach used $slots {
      set free 1
      foreach span $used {
        lassign $span u0 u1
        if {$x0 < $u1 + 0.3 && $u0 < $x1 + 0.3} { set free 0 }
      }
      if {$free} break
      incr index
    }
    if {$index == [llength $slots]} { lappend slots {} }
    lset slots $index [concat [lindex $slots $index] [list [list $x0 $x1]]]
    dict set place $net $index
  }
  return [list $place [llength $slots]]
}

# A block: its devices, the two tap rails, its well, tracks and drops.
# Margins keep a block's well and rails clear of its neighbour's. Gates may
# drop straight to a row wire only where the wire lies beyond the gate, as
# it does for the wordline over the cells.
proc draw_block {def columns well_net left_margin right_margin {straight {}}} {
  load $def
  set ::column_x {}
  lassign [column_pins $columns $left_margin] pins gaps right
  set width [expr {$right + $right_margin}]
  set ::width($def) $width
  set well_left $left_margin
  set well_right [expr {$width - $right_margin}]

  # where each net lands: local tracks, rails and its row wire
  set sides [dict create]
  foreach pin $pins {
    lassign $pin net x side
    if {($side eq "top" && $net eq $well_net) || ($side eq "bottom" && $net eq "vss")} {
      dict set sides $net rail/$side 1
    } else {
      dict set sides $net $side 1
    }
  }
  dict set sides vss rail/bottom 1
  dict set sides $well_net rail/top 1

  # Nets that only touch gates and a row wire drop straight to the wire;
  # every other net with two places to join gets a drop in a gap.
  set direct {}
  set joined {}
  foreach net [dict keys $sides] {
    set places [dict keys [dict get $sides $net]]
    set row [dict exists $::row_y $net]
    if {$net in $straight && $places eq "middle"} { lappend direct $net; continue }
    if {[llength $places] + $row > 1} { lappend joined $net }
  }
  # more gaps past the last column where the columns have too few
  while {[llength $gaps] < [llength $joined]} {
    set right [expr {$right + 1.24}]
    lappend gaps $right
  }
  set width [expr {$right + $right_margin}]
  set ::width($def) $width
  set well_right [expr {$width - $right_margin}]

  set joined [late_last $joined]
  set gap_of [dict create]
  foreach net $joined {
    set xs {}
    foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
    if {$xs eq ""} { set xs [list [expr {$width / 2.0}]] }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best ""
    foreach x $gaps {
      if {$x in [dict values $gap_of]} continue
      if {$best eq "" || abs($x - $centre) < abs($best - $centre)} { set best $x }
    }
    if {$best eq ""} { error "$def: no gap left for $net" }
    dict set gap_of $net $best
  }

  # local tracks, packed per channel
  set counts {}
  foreach channel {top middle bottom} {
    set spans [dict create]
    foreach pin $pins {
      lassign $pin net x side
      if {$side ne $channel || $net in $direct} continue
      if {($channel eq "top" && $net eq $well_net) || ($channel eq "bottom" && $net eq "vss")} continue
      set xs [list $x]
      if {[dict exists $spans $net]} { set xs [concat $xs [dict get $spans $net]] }
      if {[dict exists $gap_of $net]} { lappend xs [dict get $gap_of $net] }
      dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    lassign [pack $spans] place($channel) count
    set spans_of($channel) $spans
    lappend counts $count
  }
  lassign $counts top_count middle_count bottom_count

  # heights of this block
  set widest_n 0
  set widest_p 0
  foreach {pfet nfet} $columns {
    if {$pfet ne ""} { set widest_p [expr {max($widest_p, [lindex $pfet 2])}] }
    if {$nfet ne ""} { set widest_n [expr {max($widest_n, [lindex $nfet 2])}] }
  }
  set y_vss [expr {0.5 + 0.66 + $::track_pitch * max($bottom_count - 1, 0)}]
  set y_ndiff [expr {$y_vss + 0.65}]
  set y_middle [expr {$y_ndiff + $widest_n + 0.535 + 0.4}]
  set y_pdiff [expr {$y_middle + $::track_pitch * max($middle_count - 1, 0) + 0.13 + 0.27 + 0.58 + $widest_p}]
  set y_ntap [expr {$y_pdiff + 0.55}]
  set y_top [expr {$y_ntap + 0.6}]
  set ::height($def) [expr {$y_top + $::track_pitch * $top_count}]
  set ::rail_y($def) $y_vss
  set ::levels($def) [dict create bottom [expr {$y_vss - 0.66 - $::track_pitch * max($bottom_count - 1, 0)}] \
      middle $y_middle pdiff $y_pdiff height $::height($def)]
  foreach channel {top middle bottom} start [list $y_top $y_middle [expr {$y_vss - 0.66}]] \
      step [list $::track_pitch $::track_pitch [expr {-$::track_pitch}]] {
    dict for {net index} $place($channel) {
      set track_y($channel/$net) [expr {$start + $step * $index}]
    }
  }
  set level(rail/bottom) $y_vss
  set level(rail/top) $y_ntap

  # devices, with gate pads widened so that via1 fits
  foreach {pfet nfet} $columns x $::column_x {
    foreach device [list $pfet $nfet] {
      if {$device eq ""} continue
      lassign $device name kind w l
      if {[is_pfet $kind]} {
        set centre [expr {$y_pdiff - $w / 2.0}]
        set origin [expr {$centre - 0.18}]
        set gate_y [expr {$centre - $w / 2.0 - 0.32}]
        paint_box metal1 [expr {$x - 0.16}] [expr {$gate_y - 0.26}] [expr {$x + 0.16}] [expr {$gate_y + 0.115}]
        set pin_y($name/gate) [expr {$gate_y - 0.1}]
      } else {
        set centre [expr {$y_ndiff + $w / 2.0}]
        set origin [expr {$centre + 0.155}]
        set gate_y [expr {$centre + $w / 2.0 + 0.275}]
        paint_box metal1 [expr {$x - 0.16}] [expr {$gate_y - 0.115}] [expr {$x + 0.16}] [expr {$gate_y + 0.26}]
        set pin_y($name/gate) [expr {$gate_y + 0.1}]
      }
      set pin_y($name/diff) $centre
      box values 0 0 0 0
      getcell [device_def $kind $w $l] child 0 0 parent [units $x] [units $origin]
      identify $name
    }
  }

  # taps and well
  tap_rail p [expr {$left_margin / 2.0}] [expr {$width - $right_margin / 2.0}] $y_vss
  paint_box metal1 [expr {$left_margin / 2.0 - 0.2}] [expr {$y_vss - 0.13}] \
      [expr {$width - $right_margin / 2.0 + 0.2}] [expr {$y_vss + 0.13}]
  tap_rail n [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $y_ntap
  paint_box nwell $well_left [expr {$y_pdiff - $widest_p - 0.6}] $well_right [expr {$y_ntap + 0.45}]

  # drops from the pins
  foreach pin $pins {
    lassign $pin net x side device
    set name [lindex $device 0]
    if {$side eq "middle"} {
      set y $pin_y($name/gate)
    } else {
      set y $pin_y($name/diff)
      paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    via1_at $x $y
    if {$net in $direct} {
      set target [dict get $::row_y $net]
      drop $x $y $target
      via2_at $x $target $net
      continue
    }
    if {[info exists track_y($side/$net)]} {
      set target $track_y($side/$net)
    } else {
      set target $level(rail/$side)
    }
    drop $x $y $target
    via1_at $x $target
  }

  # drops that join a net's tracks, rails and row wire
  foreach net $joined {
    set x [dict get $gap_of $net]
    set levels {}
    foreach spot [dict keys [dict get $sides $net]] {
      if {[info exists track_y($spot/$net)]} {
        lappend levels $track_y($spot/$net)
      } else {
        lappend levels $level($spot)
      }
    }
    foreach y $levels { via1_at $x $y }
    if {[dict exists $::row_y $net]} {
      set y [dict get $::row_y $net]
      via2_at $x $y $net
      lappend levels $y
    }
    drop $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
  }

  # local tracks in met1
  foreach channel {top middle bottom} {
    dict for {net span} $spans_of($channel) {
      lassign $span x0 x1
      set y $track_y($channel/$net)
      paint_box metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
      set ::track($def/$net/$channel) [list $x0 $y $x1]
    }
  }
}

proc tap_rail {kind x0 x1 y} {
  set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
  paint_box $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
  paint_box ${diff}cont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
  paint_box locali [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
  paint_box mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
  paint_box metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# Row wires in met3, each from its first via to its last, so that no wire
# runs past what it joins. The supplies run the whole row for the labels.
proc row_wires {width} {
  dict for {net y} $::row_y {
    set xs {}
    foreach instance [array names ::origin] {
      set key $::def_of($instance)/$net
      if {![info exists ::wire_x($key)]} continue
      foreach x $::wire_x($key) { lappend xs [expr {$::origin($instance) + $x}] }
    }
    if {$net in {vss vddh vddr}} { lappend xs 0 $width }
    set ::wire_end($net) [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$y - 0.2}] $::wire_end($net) [expr {$y + 0.2}]
  }
}

proc place {def name xvar} {
  upvar $xvar x
  box values 0 0 0 0
  getcell $def child 0 0 parent [units $x] 0
  identify $name
  set ::origin($name) $x
  set ::def_of($name) $def
  set x [expr {$x + $::width($def)}]
}

# A short piece of a block's track, in the row's coordinates
proc track_location {instance net channel} {
  lassign $::track($::def_of($instance)/$net/$channel) x0 y x1
  set x [expr {$::origin($instance) + $x0}]
  return [list metal1 [expr {$x + 0.05}] [expr {$y - 0.13}] [expr {$x + 0.35}] [expr {$y + 0.13}]]
}

proc wire_location {net x} {
  set y [dict get $::row_y $net]
  return [list metal3 $x [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]]
}

proc port_location {net} {
  if {[regexp {^(blb?)([0-9]+)$} $net -> base column]} {
    return [track_location xcell$column $base bottom]
  }
  switch $net {
    dec_b {return [track_location xfront dec_b middle]}
    vddl {return [track_location xfront vddl bottom]}
    wla {return [track_location xback wla bottom]}
    vddh - vddr - vss {return [wire_location $net 0]}
  }
  error "no place for port $net"
}

proc label_net {name place index} {
  lassign $place layer x0 y0 x1 y1
  paint_box $layer $x0 $y0 $x1 $y1
  label $name c $layer
  if {$index > 0} { port make $index }
}

# A block in one line: pfets on the left in their own well, nfets on the
# right, every source and drain dropping up and every gate down. An inverter
# chain then joins its stages across the line's height only, not across a
# channel of gates as in the stacked blocks.
proc draw_line_block {def devices left_margin} {
  load $def
  set ::column_x {}
  # wide track pitch, since the detector's stages switch against each other
  set pitch 0.92
  # Thin drops let a gate with l = 0.5 drop up beside its own source and
  # drain, so a stage's output and the next stage's input share one track.
  set ::drop_half 0.07
  set x $left_margin
  set pins {}
  set gaps {}
  set well_right ""
  foreach device $devices {
    lassign $device name kind w l drain gate source gate_side diff_side
    if {$gate_side eq ""} { set gate_side below }
    if {$diff_side eq ""} { set diff_side above }
    if {![is_pfet $kind] && $well_right eq ""} {
      set well_right [expr {$x + 0.3}]
      set x [expr {$x + 1.2}]
      set nfet_left [expr {$x - 0.4}]
    }
    set half [half_width [list $device]]
    set x [expr {$x + $half}]
    set offset [expr {$l / 2.0 + 0.145}]
    lappend pins [list $gate $x $gate_side $device gate] \
        [list $drain [expr {$x - $offset}] $diff_side $device diff] \
        [list $source [expr {$x + $offset}] $diff_side $device diff]
    lappend ::column_x $x
    set x [expr {$x + $half}]
    lappend gaps $x
  }

  # nets and where they land
  set sides [dict create]
  foreach pin $pins {
    lassign $pin net x side
    if {$side eq "above" && $net in {vss vddh}} {
      dict set sides $net rail 1
    } else {
      dict set sides $net $side 1
    }
  }
  set joined {}
  foreach net [dict keys $sides] {
    if {[llength [dict keys [dict get $sides $net]]] + [dict exists $::row_y $net] > 1} { lappend joined $net }
  }
  while {[llength $gaps] < [llength $joined]} {
    set x [expr {$x + 1.24}]
    lappend gaps $x
  }
  set width $x
  set ::width($def) $width
  set joined [late_last $joined]
  set gap_of [dict create]
  foreach net $joined {
    set xs {}
    foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set best ""
    foreach gap $gaps {
      if {$gap in [dict values $gap_of]} continue
      if {$best eq "" || abs($gap - $centre) < abs($best - $centre)} { set best $gap }
    }
    dict set gap_of $net $best
  }

  # tracks above and below the line
  foreach side {above below} {
    set spans [dict create]
    foreach pin $pins {
      lassign $pin net x where
      if {$where ne $side || [dict exists [dict get $sides $net] rail] && $where eq "above"} continue
      set xs [list $x]
      if {[dict exists $spans $net]} { set xs [concat $xs [dict get $spans $net]] }
      if {[dict exists $gap_of $net]} { lappend xs [dict get $gap_of $net] }
      dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    lassign [pack $spans] place($side) count($side)
    set spans_of($side) $spans
  }

  # heights: gate tracks, the line, source and drain tracks, then the taps
  set tallest 0
  foreach device $devices {
    lassign $device name kind w l drain gate source gate_side
    set top [expr {$gate_side eq "above" ? $w + 0.32 + 0.26 : $w}]
    set tallest [expr {max($tallest, $top)}]
  }
  set y_gates [expr {0.5 + $pitch * max($count(below) - 1, 0)}]
  set y_line [expr {$y_gates + 0.4 + 0.58 + 0.32}]
  set y_above [expr {$y_line + $tallest + 0.5}]
  set y_rail [expr {$y_above + $pitch * max($count(above) - 1, 0) + 0.7}]
  set ::height($def) [expr {$y_rail + 0.7}]
  dict for {net index} $place(below) { set track_y(below/$net) [expr {$y_gates - $pitch * $index}] }
  dict for {net index} $place(above) { set track_y(above/$net) [expr {$y_above + $pitch * $index}] }

  # devices, every gate contact below its channel
  foreach device $devices x $::column_x {
    lassign $device name kind w l drain gate source gate_side
    set centre [expr {$y_line + $w / 2.0}]
    set shift [expr {[is_pfet $kind] ? 0.18 : 0.155}]
    set reach [expr {[is_pfet $kind] ? 0.32 : 0.275}]
    if {$gate_side eq "above"} {
      set origin [expr {$centre + $shift}]
      set gate_y [expr {$y_line + $w + $reach}]
      paint_box metal1 [expr {$x - 0.16}] [expr {$gate_y - 0.115}] [expr {$x + 0.16}] [expr {$gate_y + 0.26}]
      set pin_y($name/gate) [expr {$gate_y + 0.1}]
      set contacts {topc 1 botc 0}
    } else {
      set origin [expr {$centre - $shift}]
      set gate_y [expr {$y_line - $reach}]
      paint_box metal1 [expr {$x - 0.16}] [expr {$gate_y - 0.26}] [expr {$x + 0.16}] [expr {$gate_y + 0.115}]
      set pin_y($name/gate) [expr {$gate_y - 0.1}]
      set contacts {topc 0 botc 1}
    }
    set pin_y($name/diff) $centre
    set key $kind/$w/$l/$gate_side
    if {![info exists ::device_defs($key)]} {
      box values 0 0 0 0
      magic::gencell sky130::[dict get $::kinds $kind] scratch_device w $w l $l nf 1 guard 0 {*}$contacts
      set ::device_defs($key) [instance list celldef scratch_device]
      select cell scratch_device
      delete
    }
    box values 0 0 0 0
    getcell $::device_defs($key) child 0 0 parent [units $x] [units $origin]
    identify $name
  }

  # taps and the pfets' well
  tap_rail n [expr {$left_margin + 0.3}] [expr {$well_right - 0.3}] $y_rail
  tap_rail p [expr {$nfet_left + 0.3}] $width $y_rail
  paint_box metal1 [expr {$left_margin + 0.3}] [expr {$y_rail - 0.13}] $well_right [expr {$y_rail + 0.13}]
  paint_box metal1 [expr {$nfet_left + 0.3}] [expr {$y_rail - 0.13}] [expr {$width + 0.3}] [expr {$y_rail + 0.13}]
  paint_box nwell $left_margin [expr {$y_line - 0.9}] $well_right [expr {$y_rail + 0.45}]

  # drops from the pins
  foreach pin $pins {
    lassign $pin net x side device role
    set name [lindex $device 0]
    set y $pin_y($name/$role)
    if {$role eq "diff"} {
      paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    via1_at $x $y
    set target [expr {[info exists track_y($side/$net)] ? $track_y($side/$net) : $y_rail}]
    drop $x $y $target
    via1_at $x $target
  }

  # drops that join a net's tracks, rail and row wire
  foreach net $joined {
    set x [dict get $gap_of $net]
    set levels {}
    foreach spot [dict keys [dict get $sides $net]] {
      lappend levels [expr {$spot eq "rail" ? $y_rail : $track_y($spot/$net)}]
    }
    foreach y $levels { via1_at $x $y }
    if {[dict exists $::row_y $net]} {
      set y [dict get $::row_y $net]
      via2_at $x $y $net
      lappend levels $y
    }
    drop $x [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]
  }

  foreach side {above below} {
    dict for {net span} $spans_of($side) {
      lassign $span x0 x1
      set y $track_y($side/$net)
      paint_box metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
      set ::track($def/$net/[expr {$side eq "above" ? "bottom" : "middle"}]) [list $x0 $y $x1]
    }
  }
  set ::drop_half 0.14
}
