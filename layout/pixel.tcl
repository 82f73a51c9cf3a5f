# ----------------------------------------------------------------
# pixel.tcl    pixel layout, devices under C_int
# ----------------------------------------------------------------

units microns
snap internal
drc off

# ---------------------------------------------------------------- devices
# Rows from the bottom, each {kind well devices ?indent?}. A device is
# {name type w l drain gate source ?options?}; the drain takes the
# right-hand contact, so entries are turned to bring shared nodes
# together. {well kind net ?taps?} starts the next segment of the row,
# with its own taps and, for pfets, its own n-well; taps is both, left,
# right or none, the taps kept where the two segments meet.
#
# The comparator is one group over the second and third rows. The pair
# sits in the second row, two units a side drawn ABBA between shorted
# dummies, with the cascode riser in its middle. The row starts 14 um in
# so that this riser comes up in the gap between the load and the
# first-stage nfets. The load, the first stage, the second stage on its
# vsp well, the detect pull-down and the detect_n devices fill the third
# row. out1 stays in the channel below that row and detect_n too, while
# out2 runs on metal2 inside the row.

set rows {
  {nfet vss {
    {M2  nfet_01v8     0.42 1.2  pd_k         locked       vss}
    {M1  nfet_01v8     0.42 0.5  vdd_pix      reset        pd_k}
    {M6  nfet_01v8     0.42 0.15 tail         sensing      tail_switch}
    {M5  nfet_01v8     2    10   tail_switch  vbn          vss}
    {M3  nfet_01v8     0.42 4    pd_a         sensing      vss}
    {M4  nfet_01v8     0.42 4    veh          locked       pd_a}
    {M24 nfet_01v8     0.42 0.15 req_row_n    fired        vss}
    {M25 nfet_01v8     0.42 0.15 req_col_n    fired        column_stack}
    {M26 nfet_01v8     0.42 0.15 column_stack ack_row      vss}
    {M28 nfet_01v8     0.42 0.15 reset_n      reset        vss}
    {M31 nfet_01v8     0.42 0.15 locked       reset        vss}
    {M32 nfet_01v8     0.42 0.15 locked       sensing      vss}
    {M37 nfet_01v8     0.42 0.15 sensing      locked       vss}
    {M38 nfet_01v8     0.42 0.15 sensing      lock_row     set_1}
    {M39 nfet_01v8     0.42 0.15 set_1        lock_col     set_2}
    {M40 nfet_01v8     0.42 0.15 set_2        reset_n      vss}
    {M43 nfet_01v8     0.42 0.15 hold_n       reset        vss}
    {M44 nfet_01v8     0.42 0.15 hold_n       locked       vss}
    {M46 nfet_01v8     0.42 0.15 hold         hold_n       vss}
    {M48 nfet_01v8     0.42 0.15 ack_n        ack_row      vss}
  }}
  {nfet vss {
    {D1  nfet_01v8_lvt 4    2    vss          vss          vss}
    {M7a nfet_01v8_lvt 4    2    tail         pd_k         vdd_pix}
    {M9a nfet_01v8_lvt 4    2    cascode      vth          tail}
    {link cascode}
    {M9b nfet_01v8_lvt 4    2    tail         vth          cascode}
    {M7b nfet_01v8_lvt 4    2    vdd_pix      pd_k         tail}
    {D2  nfet_01v8_lvt 4    2    vss          vss          vss}
    {well pfet vdd_periph}
    {M27 pfet_01v8     0.42 0.15 reset_n      reset        vdd_periph}
    {M29 pfet_01v8     0.42 0.15 locked_up    reset        vdd_periph}
    {M30 pfet_01v8     0.42 0.15 locked       sensing      locked_up}
    {M33 pfet_01v8     0.42 0.15 sensing_up   locked       vdd_periph}
    {M34 pfet_01v8     0.42 0.15 sensing      lock_row     sensing_up}
    {M35 pfet_01v8     0.42 0.15 sensing      lock_col     sensing_up}
    {M36 pfet_01v8     0.42 0.15 sensing      reset_n      sensing_up}
    {M41 pfet_01v8     0.42 0.15 hold_up      reset        vdd_periph}
    {M42 pfet_01v8     0.42 0.15 hold_n       locked       hold_up}
    {M45 pfet_01v8     0.42 0.15 hold         hold_n       vdd_periph}
    {M47 pfet_01v8     0.42 0.15 ack_n        ack_row      vdd_periph}
  } 14.0}
  {pfet vdd_pix {
    {inner out2 1.6}
    {M11 pfet_01v8_lvt 0.42 0.35 load_top     hold         vdd_pix}
    {M12 pfet_01v8_lvt 2.5  20   out1         vbp          load_top}
    {well nfet vss left}
    {M10 nfet_01v8_lvt 1    0.5  out1         vdd_pix      cascode}
    {M16 nfet_01v8     0.42 0.15 vdd_pix      hold         out1}
    {M51 nfet_01v8     0.42 0.15 clamp_low    hold_n       vcl}
    {M13 nfet_01v8_lvt 0.42 0.42 out1         out1         clamp_low}
    {M15 nfet_01v8     0.42 0.15 regen        ack_n        vss}
    {M14 nfet_01v8_lvt 0.42 1    out1         out2         regen}
    {well pfet vsp none}
    {M17 pfet_01v8     0.42 0.42 vsp          out1         out2         flip}
    {well nfet vss}
    {M19 nfet_01v8_lvt 1    0.15 detect_n     out2         vss}
    {M49 nfet_01v8     0.42 0.15 out2         hold         vss          flip}
    {M18 nfet_01v8     4    2    vss          vbn          out2         flip}
    {well pfet vdd_periph}
    {M21 pfet_01v8_lvt 2    0.35 detect_n     vdd_periph   vdd_periph}
    {M20 pfet_01v8     0.42 0.15 vdd_periph   hold_n       detect_n}
    {M22 pfet_01v8     0.42 0.15 fired        detect_n     vdd_periph   flip}
    {well nfet vss}
    {M23 nfet_01v8     0.42 0.15 vss          detect_n     fired        flip}
  }}
}

set ports {vdd_pix vdd_periph vss veh pd_k pd_a vth vbn vbp vsp vcl reset ack_row
           lock_row lock_col req_row_n req_col_n}

# High-impedance nodes of the comparator, and the switching nets
set fast_nets  {out1 out2 detect_n}
set noisy_nets {hold hold_n reset reset_n fired ack_n ack_row sensing locked lock_row lock_col}

# ---------------------------------------------------------------- rules
# Tracks are metal2, stubs and risers metal1, joined by 0.26 um vias.
# Tracks whose spans do not overlap share a height in their channel.

set pitch     0.46
set track_w   0.26
set via_w     0.26
set stub_w    0.23
set gap_nfet  0.35
set gap_pfet  0.2
set gap_tap   0.35
set row_gap   0.6
set margin    1.8
set link_w    0.5
set clear     0.45

# Space between segments, by the kinds on either side and whether each
# keeps its tap there: an n-well reaches 0.4 um past its taps and keeps
# 0.34 um from n-diffusion and 1.27 um from another n-well.
set segment_gap {
    nfet.pfet.11 0.9   nfet.pfet.10 0.5   nfet.pfet.01 0.74  nfet.pfet.00 0.4
    pfet.nfet.11 0.9   pfet.nfet.10 0.74  pfet.nfet.01 0.5   pfet.nfet.00 0.4
    pfet.pfet.11 2.1   pfet.pfet.10 1.7   pfet.pfet.01 1.7   pfet.pfet.00 1.3
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {x y} {
    global via_w
    set h [expr {$via_w / 2}]
    set pad [expr {$h + 0.03}]
    rect m1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tap {kind x base} {
    if {$kind eq "nfet"} {
        rect psd $x $base [expr {$x + 0.5}] [expr {$base + 0.8}]
        rect psc [expr {$x + 0.165}] [expr {$base + 0.2}] [expr {$x + 0.335}] [expr {$base + 0.6}]
    } else {
        rect nsd $x $base [expr {$x + 0.5}] [expr {$base + 0.8}]
        rect nsc [expr {$x + 0.165}] [expr {$base + 0.2}] [expr {$x + 0.335}] [expr {$base + 0.6}]
    }
    rect li    [expr {$x + 0.165}] [expr {$base + 0.12}] [expr {$x + 0.335}] [expr {$base + 0.68}]
    rect viali [expr {$x + 0.165}] [expr {$base + 0.315}] [expr {$x + 0.335}] [expr {$base + 0.485}]
    rect m1    [expr {$x + 0.135}] [expr {$base + 0.255}] [expr {$x + 0.365}] [expr {$base + 0.545}]
}

# ---------------------------------------------------------------- columns
# Devices are set out left to right in each segment, between taps that
# keep every diffusion within the latch-up distance. A stub is
# {net x channel from}: the channel is below or above its row, and the
# stub leaves its contact at the height from over the row's base.
#
# A gate contact is on top and the sources and drains go down, unless the
# entry is marked flip, which puts the gate contact below and sends the
# sources and drains up. A source or drain on the segment's well net next
# to a tap is strapped to it. A diode joins its gate to its drain on the
# spot. {link net} keeps a slot for the net's riser, and {inner net y}
# takes the net's upper stubs in this row to a metal2 wire at y.

proc place_tap {row kind well x} {
    global places stubs
    lappend places [list tap $row $kind $x]
    lappend stubs [list $well [expr {$x + 0.25}] $row.below 0.3]
}

set stubs {}
set places {}
set straps {}
set inner_y {}
set inner_stubs {}
set segments {}
set link_x {}
set row_index 0
set cell_right 0.0
foreach row $rows {
    lassign $row kind well devices indent
    set x [expr {$indent eq "" ? 0.0 : $indent}]
    set start $x
    set start_tap 1
    place_tap $row_index $kind $well $x
    set x [expr {$x + 0.5 + $gap_tap}]
    set gap [expr {$kind eq "nfet" ? $gap_nfet : $gap_pfet}]
    set placed {}
    set last tap
    foreach device [concat $devices {end}] {
        switch [lindex $device 0] {
            inner {
                dict set inner_y $row_index.[lindex $device 1] [lindex $device 2]
                continue
            }
            link {
                if {[dict exists $link_x [lindex $device 1]]} { error "[lindex $device 1]: a second link" }
                dict set link_x [lindex $device 1] [grid [expr {$x + $link_w / 2}]]
                set x [expr {$x + $link_w + $gap}]
                set last link
                continue
            }
            well - end {
                lassign $device - next_kind next_well taps
                if {$device eq "end"} {
                    set taps left
                } elseif {$taps eq ""} {
                    set taps both
                }
                set end_tap  [expr {$taps in {both left}}]
                set next_tap [expr {$taps in {both right}}]
                set x [expr {$x - $gap}]
                if {$end_tap} {
                    if {$last eq "device"} { lset placed end 6 1 }
                    set x [expr {$x + $gap_tap}]
                    place_tap $row_index $kind $well $x
                    set x [expr {$x + 0.5}]
                }
                lappend segments [list $row_index $kind $start $x $start_tap $end_tap]
                if {$device eq "end"} { break }

                set x [expr {$x + [dict get $segment_gap $kind.$next_kind.$end_tap$next_tap]}]
                set kind $next_kind
                set well $next_well
                set gap [expr {$kind eq "nfet" ? $gap_nfet : $gap_pfet}]
                set start $x
                set start_tap $next_tap
                set last gap
                if {$next_tap} {
                    place_tap $row_index $kind $well $x
                    set x [expr {$x + 0.5 + $gap_tap}]
                    set last tap
                }
                continue
            }
        }
        set half [expr {[lindex $device 3] / 2.0 + ($kind eq "nfet" ? 0.29 : 0.47)}]
        set center [grid [expr {$x + $half}]]
        lappend placed [list $kind $center $device $half $well [expr {$last eq "tap"}] 0]
        set x [expr {$center + $half + $gap}]
        set last device
    }

    # contacts and stubs
    set height 0.8
    foreach item $placed {
        lassign $item kind center device half well source_tap drain_tap
        lassign $device name type w l drain gate source options
        set pad [expr {$kind eq "nfet" ? 0.39 : 0.435}]
        set strip [expr {$l / 2.0 + 0.145}]
        if {"flip" in $options} {
            set bottom [expr {$kind eq "nfet" ? -0.44 : -0.5}]
            set top [expr {$w + 0.13}]
            set gate_side below
            set gate_from [expr {0.09 - $pad}]
            set contact_side above
            set contact_from [expr {$w - 0.3}]
        } else {
            set bottom [expr {$kind eq "nfet" ? -0.13 : -0.31}]
            set top [expr {$w + $pad}]
            set gate_side above
            set gate_from [expr {$w + $pad - 0.09}]
            set contact_side below
            set contact_from 0.3
        }
        set ends {}
        foreach net [list $drain $source] side {1 -1} beside [list $drain_tap $source_tap] {
            set at [expr {$center + $side * $strip}]
            if {$net eq $well && $beside} {
                lappend straps [list $row_index $at [expr {$center + $side * ($half + $gap_tap + 0.25)}]]
            } else {
                lappend ends [list $net $at $contact_side $contact_from]
            }
        }
        if {$gate ne $drain} {
            lappend ends [list $gate $center $gate_side $gate_from]
        }
        foreach end $ends {
            lassign $end net at side from
            if {$side eq "above" && [dict exists $inner_y $row_index.$net]} {
                lappend inner_stubs [list $net $at $row_index $from]
            } else {
                lappend stubs [list $net $at $row_index.$side $from]
            }
        }
        lappend places [list device $row_index $kind $center $device $half $bottom $top]
        set height [expr {max($height, $top)}]
    }
    dict set row_height $row_index $height
    set cell_right [expr {max($cell_right, $x)}]
    incr row_index
}

# ---------------------------------------------------------------- spines
# A net used in more than one channel gets a metal1 spine: its link where
# it has one, otherwise a spine in the margin on the side nearer its
# stubs. vss and pd_k also take the plates of C_int, on the left.

set net_x {}
set net_channels {}
set spines {}
set span_x {}
set channel_spans {}
set spine_ys {}
set label_at {}
set spine_left  [expr {-$margin}]
set spine_right [expr {$cell_right + $margin}]
foreach stub $stubs {
    lassign $stub net x channel
    dict lappend net_x $net $x
    if {![dict exists $net_channels $net] || [lsearch [dict get $net_channels $net] $channel] < 0} {
        dict lappend net_channels $net $channel
    }
}
foreach net {vss pd_k} {
    dict set spines $net $spine_left
    set spine_left [expr {$spine_left - $pitch}]
}
dict for {net channels} $net_channels {
    if {[dict exists $spines $net]} { continue }
    if {[dict exists $link_x $net]} {
        dict set spines $net [dict get $link_x $net]
        continue
    }
    if {[llength $channels] < 2} { continue }
    set xs [dict get $net_x $net]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    if {$mean < $cell_right / 2} {
        dict set spines $net $spine_left
        set spine_left [expr {$spine_left - $pitch}]
    } else {
        dict set spines $net $spine_right
        set spine_right [expr {$spine_right + $pitch}]
    }
}

# ---------------------------------------------------------------- channels
# Each net's span in a channel runs between its stubs, out to its spine.
# Tracks are filled from the row outwards: fast nets first, then quiet
# ones, then switching ones. Sidewall coupling on metal2 falls off slowly
# with distance, so no other net may take either of the two tracks on
# each side of a fast net where their spans overlap.

foreach stub $stubs {
    lassign $stub net x channel
    dict lappend span_x $channel.$net $x
}
dict for {key xs} $span_x {
    set net [lindex [split $key .] end]
    set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    if {[dict exists $spines $net]} {
        set spine [dict get $spines $net]
        set left  [expr {min($left, $spine - 0.16)}]
        set right [expr {max($right, $spine + 0.16)}]
    }
    set channel [join [lrange [split $key .] 0 1] .]
    dict lappend channel_spans $channel [list $left $right $net]
}

proc net_class {net} {
    global fast_nets noisy_nets
    if {$net in $fast_nets} { return 0 }
    if {$net in $noisy_nets} { return 2 }
    return 1
}

proc fits {tracks track span} {
    lassign $span left right net
    foreach other [lindex $tracks $track] {
        lassign $other a b
        if {$left < $b + 0.3 && $a < $right + 0.3} { return 0 }
    }
    for {set near [expr {$track - 2}]} {$near <= $track + 2} {incr near} {
        if {$near < 0 || $near == $track} { continue }
        foreach other [lindex $tracks $near] {
            lassign $other a b name
            set fast [expr {[net_class $net] == 0 || [net_class $name] == 0}]
            if {$fast && $name ne $net && $left < $b && $a < $right} { return 0 }
        }
    }
    return 1
}

dict for {channel spans} $channel_spans {
    set tracks {}
    foreach class {0 1 2} {
        foreach span [lsort -real -index 0 $spans] {
            lassign $span left right net
            if {[net_class $net] != $class} { continue }
            set track 0
            while {![fits $tracks $track $span]} { incr track }
            while {$track >= [llength $tracks]} { lappend tracks {} }
            lset tracks $track [concat [lindex $tracks $track] [list $span]]
            dict set track_of $channel.$net $track
            dict set span_of $channel.$net [list $left $right]
        }
    }
    dict set channel_tracks $channel [llength $tracks]
}

# ---------------------------------------------------------------- heights

set y 0.0
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach side {below above} {
        if {$side eq "above"} {
            dict set row_base $row $y
            set y [expr {$y + [dict get $row_height $row] + $row_gap}]
        }
        set tracks [expr {[dict exists $channel_tracks $row.$side] ? [dict get $channel_tracks $row.$side] : 0}]
        dict set channel_y $row.$side $y
        set y [expr {$y + $tracks * $pitch + $row_gap}]
    }
}
set cell_top $y

# track 0 lies next to the row
proc track_y {channel net} {
    global channel_y channel_tracks track_of pitch
    set track [dict get $track_of $channel.$net]
    if {[lindex [split $channel .] 1] eq "below"} {
        set track [expr {[dict get $channel_tracks $channel] - 1 - $track}]
    }
    return [expr {[dict get $channel_y $channel] + ($track + 0.5) * $pitch}]
}

# ---------------------------------------------------------------- links
# A link's riser may cross other rows and channels on its way, so it must
# miss every device, tap and stub of another net there.

dict for {net x} $link_x {
    set ys {}
    foreach channel [dict get $net_channels $net] {
        lappend ys [track_y $channel $net]
    }
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach place $places {
        set row [lindex $place 1]
        set base [dict get $row_base $row]
        if {[lindex $place 0] eq "tap"} {
            set left [lindex $place 3]
            set right [expr {$left + 0.5}]
            set bottom $base
            set top [expr {$base + 0.8}]
        } else {
            lassign $place - - - center device half bottom top
            set left [expr {$center - $half}]
            set right [expr {$center + $half}]
            set bottom [expr {$base + $bottom}]
            set top [expr {$base + $top}]
        }
        if {$x > $left - 0.27 && $x < $right + 0.27 && $low < $top + 0.2 && $high > $bottom - 0.2} {
            error "link $net at $x runs into row $row"
        }
    }
    foreach stub $stubs {
        lassign $stub other at channel from
        if {$other eq $net || abs($at - $x) >= $clear} { continue }
        set ty [track_y $channel $other]
        set end [expr {[dict get $row_base [lindex [split $channel .] 0]] + $from}]
        if {max($ty, $end) > $low - 0.2 && min($ty, $end) < $high + 0.2} {
            error "link $net at $x runs into a stub of $other"
        }
    }
}

# ---------------------------------------------------------------- drawing

set top pixel
foreach old [glob -nocomplain *.mag] { file delete $old }
load $top -force

foreach place $places {
    set kind [lindex $place 2]
    set row [lindex $place 1]
    set base [dict get $row_base $row]
    if {[lindex $place 0] eq "tap"} {
        tap $kind [lindex $place 3] $base
        continue
    }
    lassign $place - - - center device half low
    lassign $device name type w l drain gate source options
    set flip [expr {"flip" in $options}]
    box [grid [expr {$center - $half}]] [grid [expr {$base + $low}]] \
        [grid [expr {$center - $half}]] [grid [expr {$base + $low}]]
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params topc [expr {!$flip}]
    dict set params botc $flip
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    lassign [box values] left bottom right
    select clear
    if {abs(($left + $right) / 2.0 - $center) > 0.003 || abs($bottom - $base - $low) > 0.003} {
        error "$name: generated off its place"
    }
    if {$gate eq $drain} {
        if {$flip} { error "$name: a diode needs its gate contact on top" }
        rect m1 [expr {$center + 0.05}] [expr {$base + $w - 0.1}] \
            [expr {$center + $l / 2.0 + 0.26}] [expr {$base + $w + 0.39}]
    }
}

# one n-well over each pfet segment and its taps
foreach segment $segments {
    lassign $segment row kind left right left_tap right_tap
    if {$kind ne "pfet"} { continue }
    set base [dict get $row_base $row]
    rect nwell [expr {$left - 0.4 * $left_tap}] [expr {$base - 0.5}] [expr {$right + 0.4 * $right_tap}] \
        [expr {$base + [dict get $row_height $row] + 0.4}]
}

# straps to the taps
foreach strap $straps {
    lassign $strap row from to
    set base [dict get $row_base $row]
    rect m1 [expr {min($from, $to) - 0.115}] [expr {$base + 0.255}] [expr {max($from, $to) + 0.115}] [expr {$base + 0.445}]
}

# inner wires, with risers as wide as their vias to leave no notch at the gate pads
set inner_xs {}
foreach stub $inner_stubs {
    lassign $stub net x row from
    set base [dict get $row_base $row]
    set y [expr {$base + [dict get $inner_y $row.$net]}]
    if {$base + $from < $y} {
        rect m1 [expr {$x - 0.16}] [expr {$base + $from}] [expr {$x + 0.16}] $y
    }
    via $x $y
    dict lappend inner_xs $row.$net $x
}
dict for {key xs} $inner_xs {
    set y [expr {[dict get $row_base [lindex [split $key .] 0]] + [dict get $inner_y $key]}]
    set h [expr {$track_w / 2}]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - $h}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + $h}]
}

# stubs down or up to their tracks
foreach stub $stubs {
    lassign $stub net x channel from
    set from [expr {[dict get $row_base [lindex [split $channel .] 0]] + $from}]
    set ty [track_y $channel $net]
    set h [expr {$stub_w / 2}]
    rect m1 [expr {$x - $h}] [expr {min($from, $ty)}] [expr {$x + $h}] [expr {max($from, $ty)}]
    via $x $ty
}

# tracks, and the spines they reach
dict for {key span} $span_of {
    set net [lindex [split $key .] end]
    set channel [join [lrange [split $key .] 0 1] .]
    lassign $span left right
    set ty [track_y $channel $net]
    set h [expr {$track_w / 2}]
    rect m2 $left [expr {$ty - $h}] $right [expr {$ty + $h}]
    if {![dict exists $label_at $net]} { dict set label_at $net [list [expr {$left + 0.16}] $ty] }
    if {[dict exists $spines $net]} {
        set spine [dict get $spines $net]
        via $spine $ty
        dict lappend spine_ys $net $ty
    }
}

# ---------------------------------------------------------------- C_int
# The MIM is centred on the pair, so that all six units lie under it
# alike, and it ends just below the channel under the comparator's row.
# Both plates leave on the left, the bottom plate (vss) on metal3 and the
# top plate (pd_k) on metal4, level with the pair row where no track
# runs, and no other metal3 comes within 1.15 um of the bottom plate.

set mim_x [expr {[dict get $link_x cascode] - 11.93}]
set mim_y [expr {max(0.0, [dict get $channel_y 2.below] - 0.2 - 22.4)}]
box $mim_x $mim_y $mim_x $mim_y
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 22
dict set params l 22
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 {*}$params

proc drop {net y layer} {
    global spines spine_ys mim_x
    set x [dict get $spines $net]
    dict lappend spine_ys $net $y
    if {$layer eq "m4"} {
        rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$mim_x + 1.5}] [expr {$y + 0.3}]
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    } else {
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$mim_x + 0.3}] [expr {$y + 0.3}]
    }
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via $x $y
}
set drop_y [expr {[dict get $row_base 1] + [dict get $row_height 1] / 2}]
drop vss  [expr {$drop_y - 1.0}] m3
drop pd_k [expr {$drop_y + 1.0}] m4

dict for {net ys} $spine_ys {
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set x [dict get $spines $net]
    set h [expr {$stub_w / 2}]
    rect m1 [expr {$x - $h}] [expr {$low - 0.13}] [expr {$x + $h}] [expr {$high + 0.13}]
}

# ---------------------------------------------------------------- ports

foreach port $ports {
    lassign [dict get $label_at $port] x y
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $port c metal2
}
set index 1
foreach port $ports {
    select area label
    port $port index $index
    incr index
}

select clear
drc on
drc catchup
puts "pixel: [drc list count total] Magic DRC errors"
writeall force
gds write pixel.gds
quit -noprompt
