# Device columns, channels of met1 tracks and met2 drops for sram_row

set pitch 1.7
set track_pitch 0.46
set kinds {p sky130_fd_pr__pfet_01v8 h sky130_fd_pr__pfet_01v8_hvt
           n sky130_fd_pr__nfet_01v8 l sky130_fd_pr__nfet_01v8_lvt}

proc units {value} { return [expr {round($value * 200)}] }

proc paint_box {layer x0 y0 x1 y1} {
  box values [units $x0] [units $y0] [units $x1] [units $y1]
  paint $layer
}

proc is_pfet {kind} { return [expr {$kind in {p h}}] }

# Nets that touch each channel of a block
proc channel_nets {columns} {
  set nets [dict create top {} middle {} bottom {}]
  foreach device $columns {
    if {$device eq ""} continue
    lassign $device name kind w l drain gate source
    set side [expr {[is_pfet $kind] ? "top" : "bottom"}]
    dict lappend nets $side $drain $source
    dict lappend nets middle $gate
  }
  return $nets
}

# Row nets keep their own slots; a block's own nets fill the empty ones
proc assign_tracks {channel nets} {
  set slots [dict get $::row_tracks $channel]
  foreach net $nets {
    if {$net in $slots} continue
    set free [lsearch -exact $slots ""]
    if {$free < 0} { lappend slots $net } else { lset slots $free $net }
  }
  return $slots
}

proc plan_channels {blocks row_tracks} {
  set ::row_tracks $row_tracks
  foreach channel {top middle bottom} { set most($channel) 0 }
  foreach columns $blocks {
    set nets [channel_nets $columns]
    foreach channel {top middle bottom} {
      set slots [assign_tracks $channel [lsort -unique [dict get $nets $channel]]]
      set most($channel) [expr {max($most($channel), [llength $slots])}]
    }
  }
  foreach channel {top middle bottom} { set ::tracks($channel) $most($channel) }

  set ::y_vss [expr {0.4 + $::track_pitch * $most(bottom) + 0.2}]
  set ::y_ndiff [expr {$::y_vss + 0.65}]
  set ::y_middle [expr {$::y_ndiff + 2 + 0.535 + 0.4}]
  set last [expr {$::y_middle + $::track_pitch * ($most(middle) - 1)}]
  set ::y_pdiff [expr {$last + 0.13 + 0.27 + 0.58 + 2}]
  set ::y_ntap [expr {$::y_pdiff + 0.65}]
  set ::y_top [expr {$::y_ntap + 0.6}]
  set ::row_height [expr {$::y_top + $::track_pitch * $most(top) + 0.4}]
}

proc track_y {channel index} {
  switch $channel {
    top {return [expr {$::y_top + $::track_pitch * $index}]}
    middle {return [expr {$::y_middle + $::track_pitch * $index}]}
    bottom {return [expr {$::y_vss - 0.66 - $::track_pitch * $index}]}
  }
}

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

proc via_at {x y} {
  paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc drop {x y0 y1} {
  paint_box metal2 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.16}] \
      [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.16}]
}

# Places the devices and returns the pins as {net x y channel}. The contact
# offsets from the generator's origin (0.155, 0.18, 0.275, 0.32) were read
# from its output for nf = 1 with the gate contact away from the channel
# between the lines. The gate pads are widened so that via1 fits.
proc place_devices {columns left} {
  set pins {}
  set index 0
  foreach device $columns {
    set column [expr {$index / 2}]
    incr index
    if {$device eq ""} continue
    lassign $device name kind w l drain gate source
    set x [expr {$left + ($column + 0.5) * $::pitch}]
    set offset [expr {$l / 2.0 + 0.145}]
    if {[is_pfet $kind]} {
      set y [expr {$::y_pdiff - $w / 2.0}]
      set origin [expr {$y - 0.18}]
      set gate_y [expr {$y - $w / 2.0 - 0.32}]
      paint_box metal1 [expr {$x - 0.16}] [expr {$gate_y - 0.26}] [expr {$x + 0.16}] [expr {$gate_y + 0.115}]
      set gate_y [expr {$gate_y - 0.1}]
      set side top
    } else {
      set y [expr {$::y_ndiff + $w / 2.0}]
      set origin [expr {$y + 0.155}]
      set gate_y [expr {$y + $w / 2.0 + 0.275}]
      paint_box metal1 [expr {$x - 0.16}] [expr {$gate_y - 0.115}] [expr {$x + 0.16}] [expr {$gate_y + 0.26}]
      set gate_y [expr {$gate_y + 0.1}]
      set side bottom
    }
    set def [device_def $kind $w $l]
    box values 0 0 0 0
    getcell $def child 0 0 parent [units $x] [units $origin]
    identify $name

    via_at $x $gate_y
    lappend pins [list $gate $x $gate_y middle]
    foreach net [list $drain $source] pin_x [list [expr {$x - $offset}] [expr {$x + $offset}]] {
      paint_box metal1 [expr {$pin_x - 0.13}] [expr {$y - 0.16}] [expr {$pin_x + 0.13}] [expr {$y + 0.16}]
      via_at $pin_x $y
      lappend pins [list $net $pin_x $y $side]
    }
  }
  return $pins
}

proc tap_rail {kind x0 x1 y} {
  if {$kind eq "n"} {
    paint_box nsubdiff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    paint_box nsubdiffcont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
  } else {
    paint_box psubdiff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    paint_box psubdiffcont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
  }
  paint_box locali [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
  paint_box mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
  paint_box metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# A block: its devices, the two tap rails, its well, tracks and the drops
# between them. Margins keep a block's well clear of its neighbour's.
proc draw_block {def columns well_net left_margin right_margin} {
  load $def
  set count [expr {[llength $columns] / 2}]
  set width [expr {$left_margin + $count * $::pitch + $right_margin}]
  set ::width($def) $width
  set well_left $left_margin
  set well_right [expr {$width - $right_margin}]

  set pins [place_devices $columns $left_margin]
  set widest 0
  foreach device $columns {
    if {$device ne "" && [is_pfet [lindex $device 1]]} { set widest [expr {max($widest, [lindex $device 2])}] }
  }

  # taps and well
  tap_rail p 0 $width $::y_vss
  tap_rail n [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $::y_ntap
  paint_box nwell $well_left [expr {$::y_pdiff - $widest - 0.9}] $well_right [expr {$::y_ntap + 0.65}]

  # tracks: row nets first, then the block's own
  set anchors [dict create]
  set place [dict create]
  foreach channel {top middle bottom} {
    set own {}
    foreach pin $pins {
      lassign $pin net x y side
      if {$side ne $channel || $net in $own} continue
      if {($channel eq "top" && $net eq $well_net) || ($channel eq "bottom" && $net eq "vss")} continue
      lappend own $net
    }
    set index 0
    foreach net [assign_tracks $channel $own] {
      if {$net ne ""} {
        dict set place $channel/$net $index
        dict lappend anchors $net [track_y $channel $index]
      }
      incr index
    }
  }
  dict lappend anchors $well_net $::y_ntap
  dict lappend anchors vss $::y_vss

  # drops from pins to their track or rail
  set span [dict create]
  foreach pin $pins {
    lassign $pin net x y side
    if {$side eq "top" && $net eq $well_net} {
      set target $::y_ntap
    } elseif {$side eq "bottom" && $net eq "vss"} {
      set target $::y_vss
    } else {
      set target [track_y $side [dict get $place $side/$net]]
      dict lappend span $side/$net $x
    }
    drop $x $y $target
    via_at $x $target
  }

  # one drop per net joins its tracks and rails, in the gap after a column
  set gap [expr {$left_margin > 0 ? 0 : 1}]
  foreach net [dict keys $anchors] {
    set levels [lsort -real -unique [dict get $anchors $net]]
    if {[llength $levels] < 2} continue
    if {$gap > $count} { error "$def: no gap left for $net" }
    set x [expr {$left_margin + $gap * $::pitch}]
    incr gap
    drop $x [lindex $levels 0] [lindex $levels end]
    foreach level $levels { via_at $x $level }
    foreach channel {top middle bottom} {
      if {[dict exists $place $channel/$net]} { dict lappend span $channel/$net $x }
    }
  }

  # tracks in met1
  foreach key [dict keys $place] {
    lassign [split $key /] channel net
    set y [track_y $channel [dict get $place $key]]
    if {$net in [dict get $::row_tracks $channel]} {
      set x0 0
      set x1 $width
    } else {
      set xs [lsort -real [dict get $span $key]]
      set x0 [expr {[lindex $xs 0] - 0.3}]
      set x1 [expr {[lindex $xs end] + 0.3}]
    }
    paint_box metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    set ::track($def/$net/$channel) [list $x0 $y $x1]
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

# Left end of a block's track, in the row's coordinates
proc track_location {instance net channel} {
  lassign $::track($::def_of($instance)/$net/$channel) x0 y x1
  set x [expr {$::origin($instance) + $x0}]
  return [list [expr {$x + 0.05}] [expr {$y - 0.13}] [expr {$x + 0.35}] [expr {$y + 0.13}]]
}

proc port_location {net} {
  if {[regexp {^(blb?)([0-9]+)$} $net -> base column]} {
    return [track_location xcell$column $base bottom]
  }
  switch $net {
    dec_b {return [track_location xfront dec_b middle]}
    vddh {return [track_location xfront vddh top]}
    vddl {return [track_location xfront vddl bottom]}
    wla {return [track_location xback wla bottom]}
    vss {
      set y $::y_vss
      return [list 0.05 [expr {$y - 0.13}] 0.35 [expr {$y + 0.13}]]
    }
  }
  error "no place for port $net"
}

proc label_net {name rect index} {
  paint_box metal1 {*}$rect
  label $name c metal1
  if {$index > 0} { port make $index }
}
