# ----------------------------------------------------------------
# pixel.tcl    pixel layout, devices under C_int
# ----------------------------------------------------------------

units microns
snap internal
drc off

# ---------------------------------------------------------------- devices
# Rows from the bottom. Each device is {name type w l drain gate source}.
# nfets sit on the substrate (vss); pfets in a row share one n-well, tied
# to the row's well net. The pair is split into two units a side, drawn
# ABBA between two shorted dummies. A device's drain takes its right-hand
# contact, so the entries are turned to bring shared nodes together.

set rows {
  {nfet vss {
    {M2  nfet_01v8     0.42 1.2  pd_k         locked       vss}
    {M1  nfet_01v8     0.42 0.5  vdd_pix      reset        pd_k}
    {M6  nfet_01v8     0.42 0.15 tail         sensing      tail_switch}
    {M5  nfet_01v8     2    10   tail_switch  vbn          vss}
    {M3  nfet_01v8     0.42 4    pd_a         sensing      vss}
    {M4  nfet_01v8     0.42 4    veh          locked       pd_a}
  }}
  {nfet vss {
    {M16 nfet_01v8     0.42 0.15 vdd_pix      hold         out1}
    {M13 nfet_01v8_lvt 0.42 0.42 clamp_low    out1         out1}
    {M51 nfet_01v8     0.42 0.15 vcl          hold_n       clamp_low}
    {M10 nfet_01v8_lvt 1    0.5  cascode      vdd_pix      out1}
    {M14 nfet_01v8_lvt 0.42 1    regen        out2         out1}
    {M15 nfet_01v8     0.42 0.15 vss          ack_n        regen}
    {M49 nfet_01v8     0.42 0.15 vss          hold         out2}
    {M18 nfet_01v8     4    2    vss          vbn          out2}
    {M19 nfet_01v8_lvt 1    0.15 vss          out2         detect_n}
    {D1  nfet_01v8_lvt 4    2    vss          vss          vss}
    {M9a nfet_01v8_lvt 4    2    tail         vth          cascode}
    {M7a nfet_01v8_lvt 4    2    vdd_pix      pd_k         tail}
    {M7b nfet_01v8_lvt 4    2    tail         pd_k         vdd_pix}
    {M9b nfet_01v8_lvt 4    2    cascode      vth          tail}
    {D2  nfet_01v8_lvt 4    2    vss          vss          vss}
  }}
  {pfet vdd_pix {
    {M12 pfet_01v8_lvt 2.5  20   load_top     vbp          out1}
    {M11 pfet_01v8_lvt 0.42 0.35 vdd_pix      hold         load_top}
  }}
  {pfet vsp {
    {M17 pfet_01v8     0.42 0.42 out2         out1         vsp}
  }}
  {nfet vss {
    {M23 nfet_01v8     0.42 0.15 fired        detect_n     vss}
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
  {pfet vdd_periph {
    {M20 pfet_01v8     0.42 0.15 detect_n     hold_n       vdd_periph}
    {M21 pfet_01v8_lvt 2    0.35 detect_n     vdd_periph   vdd_periph}
    {M22 pfet_01v8     0.42 0.15 fired        detect_n     vdd_periph}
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
  }}
}

set ports {vdd_pix vdd_periph vss veh pd_k pd_a vth vbn vbp vsp vcl reset ack_row
           lock_row lock_col req_row_n req_col_n}

# ---------------------------------------------------------------- rules
# Tracks are metal2, stubs and spines metal1, joined by 0.26 um vias.
# Tracks whose spans do not overlap share a height in their channel.

set pitch     0.46
set track_w   0.26
set via_w     0.26
set stub_w    0.23
set gap_nfet  0.6
set gap_pfet  0.2
set row_gap   0.8
set margin    1.8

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
# Devices are set out left to right in each row, between two taps that
# keep every diffusion within the latch-up distance. A stub is
# {net x channel}, with the channel below (sources, drains, taps) or
# above (gates) its row.

set stubs {}
set places {}
set row_index 0
set cell_right 0.0
foreach row $rows {
    lassign $row kind well devices
    set gap [expr {$kind eq "nfet" ? $gap_nfet : $gap_pfet}]
    set x 0.0
    lappend places [list tap $row_index $kind $x]
    lappend stubs [list $well [expr {$x + 0.25}] $row_index.below]
    set x [expr {$x + 0.5 + $gap_nfet}]
    set height 0.8
    foreach device $devices {
        lassign $device name type w l drain gate source
        if {$kind eq "nfet"} {
            set half [expr {$l / 2.0 + 0.29}]
            set gate_top [expr {$w + 0.39}]
        } else {
            set half [expr {$l / 2.0 + 0.47}]
            set gate_top [expr {$w + 0.435}]
        }
        set center [grid [expr {$x + $half}]]
        set strip [expr {$l / 2.0 + 0.145}]
        lappend stubs [list $drain  [expr {$center + $strip}] $row_index.below]
        lappend stubs [list $source [expr {$center - $strip}] $row_index.below]
        lappend stubs [list $gate   $center                   $row_index.above]
        lappend places [list device $row_index $kind $center $device $half $gate_top]
        set height [expr {max($height, $gate_top)}]
        set x [expr {$center + $half + $gap}]
    }
    set x [expr {$x - $gap + $gap_nfet}]
    lappend places [list tap $row_index $kind $x]
    lappend stubs [list $well [expr {$x + 0.25}] $row_index.below]
    dict set row_height $row_index $height
    dict set row_span $row_index [expr {$x + 0.5}]
    set cell_right [expr {max($cell_right, $x + 0.5)}]
    incr row_index
}
set cell_right [expr {max($cell_right, 23.86)}]

# ---------------------------------------------------------------- spines
# A net used in more than one channel gets a metal1 spine in the margin
# on the side nearer its stubs; pd_k and vss also take the plates of C_int.
# The comparator's high-impedance nodes take the innermost spines, next to
# their devices at the left end of the rows, to keep their wiring short,
# with an empty slot between them against sidewall coupling.

set fast_nets {out1 out2 detect_n clamp_low tail cascode}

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
set order [dict keys $net_channels]
set order [concat $fast_nets [lmap net $order { expr {$net in $fast_nets ? [continue] : $net} }]]
foreach net $order {
    if {![dict exists $net_channels $net]} { continue }
    set channels [dict get $net_channels $net]
    if {[llength $channels] < 2 && $net ni {pd_k vss}} { continue }
    set xs [dict get $net_x $net]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    if {$net in $fast_nets} {
        dict set spines $net $spine_left
        set spine_left [expr {$spine_left - 2 * $pitch}]
    } elseif {$mean < $cell_right / 2 || $net in {pd_k vss}} {
        dict set spines $net $spine_left
        set spine_left [expr {$spine_left - $pitch}]
    } else {
        dict set spines $net $spine_right
        set spine_right [expr {$spine_right + $pitch}]
    }
}

# ---------------------------------------------------------------- channels
# Each net's span in a channel runs between its stubs, out to its spine;
# spans are packed into tracks by their left edges.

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
dict for {channel spans} $channel_spans {
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right net
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.3 > $left} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        dict set track_of $channel.$net $track
        dict set span_of $channel.$net [list $left $right]
    }
    dict set channel_tracks $channel [llength $ends]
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
    lassign $place - - - center device half
    lassign $device name type w l
    set below_diff [expr {$kind eq "nfet" ? 0.13 : 0.31}]
    box [grid [expr {$center - $half}]] [grid [expr {$base - $below_diff}]] \
        [grid [expr {$center - $half}]] [grid [expr {$base - $below_diff}]]
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params botc 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    lassign [box values] left bottom right
    select clear
    if {abs(($left + $right) / 2.0 - $center) > 0.003 || abs($bottom + $below_diff - $base) > 0.003} {
        error "$name: generated off its place"
    }
}

# one n-well over each pfet row and its taps
for {set row 0} {$row < [llength $rows]} {incr row} {
    if {[lindex $rows $row 0] ne "pfet"} { continue }
    set base [dict get $row_base $row]
    rect nwell -0.4 [expr {$base - 0.5}] [expr {[dict get $row_span $row] + 0.4}] \
        [expr {$base + [dict get $row_height $row] + 0.4}]
}

proc track_y {channel net} {
    global channel_y track_of pitch
    return [expr {[dict get $channel_y $channel] + ([dict get $track_of $channel.$net] + 0.5) * $pitch}]
}

# stubs down or up to their tracks
foreach stub $stubs {
    lassign $stub net x channel
    lassign [split $channel .] row side
    set base [dict get $row_base $row]
    set from [expr {$side eq "below" ? $base + 0.3 : $base}]
    if {$side eq "above"} {
        foreach place $places {
            if {[lindex $place 0] eq "device" && [lindex $place 1] == $row && abs([lindex $place 3] - $x) < 0.003} {
                set from [expr {$base + [lindex $place 6]}]
            }
        }
    }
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
# The MIM sits over the devices. Its top plate (pd_k) and bottom plate
# (vss) come down outside capm, on the left, to their spines, and no other
# metal3 comes within 1.15 um of the bottom plate.

set mim_x [expr {($cell_right - 23.86) / 2}]
set mim_y [expr {($cell_top - 22.4) / 2}]
box $mim_x $mim_y $mim_x $mim_y
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 22
dict set params l 22
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 {*}$params
set mim_cx [expr {$mim_x + 11.93}]
set mim_cy [expr {$mim_y + 11.2}]

proc drop {net y layer} {
    global spines spine_ys mim_x mim_y
    set x [dict get $spines $net]
    dict lappend spine_ys $net $y
    if {$layer eq "m4"} {
        set riser [expr {$mim_x + 2.0}]
        rect m4 [expr {$riser - 0.3}] [expr {$mim_y + 21.0}] [expr {$riser + 0.3}] [expr {$y + 0.3}]
        rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$riser + 0.3}] [expr {$y + 0.3}]
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    } else {
        set riser [expr {$mim_x + 0.3}]
        rect m3 [expr {$riser - 0.3}] [expr {$mim_y + 21.0}] [expr {$riser + 0.3}] [expr {$y + 0.3}]
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$riser + 0.3}] [expr {$y + 0.3}]
    }
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via $x $y
}
set drop_y [expr {max($cell_top, $mim_y + 22.4) + 0.6}]
drop vss  $drop_y m3
drop pd_k [expr {$drop_y + 1.8}] m4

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
