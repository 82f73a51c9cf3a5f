# ----------------------------------------------------------------
# pixel.tcl    pixel layout, devices under C_int
# ----------------------------------------------------------------

units microns
snap internal
drc off

# ---------------------------------------------------------------- devices
# Rows from the bottom. Each device is {name type w l drain gate source}.
# nfets sit on the substrate (vss); pfets in a row share one n-well, tied
# to the row's well net.

set rows {
  {nfet vss {
    {M3  nfet_01v8     0.42 4    pd_a         sensing      vss}
    {M4  nfet_01v8     0.42 4    veh          locked       pd_a}
    {M2  nfet_01v8     0.42 1.2  pd_k         locked       vss}
    {M1  nfet_01v8     0.42 0.5  vdd_pix      reset        pd_k}
    {M5  nfet_01v8     1    2    tail_switch  vbn          vss}
    {M6  nfet_01v8     0.42 0.15 tail         sensing      tail_switch}
    {M13 nfet_01v8     0.42 0.5  diode        reset        vss}
    {M16 nfet_01v8     0.42 0.5  vdd_pix      hold         out1}
  }}
  {nfet vss {
    {M8  nfet_01v8_lvt 0.42 0.5  diode        vdd_pix      cascode_n}
    {M7  nfet_01v8_lvt 8    1    cascode_n    pd_k         tail}
    {M9  nfet_01v8_lvt 8    1    cascode      vth          tail}
    {M10 nfet_01v8_lvt 0.42 0.5  out1         vdd_pix      cascode}
    {M14 nfet_01v8_lvt 0.42 0.15 out1         out2         regen}
    {M15 nfet_01v8     0.42 0.15 regen        ack_n        vss}
    {M18 nfet_01v8_lvt 0.42 0.15 out2         out1         vss}
    {M19 nfet_01v8_lvt 0.42 1    detect_n     out2         vss}
  }}
  {pfet vdd_pix {
    {M11 pfet_01v8_lvt 1    2    diode        diode        vdd_pix}
    {M12 pfet_01v8_lvt 1    2    out1         diode        vdd_pix}
    {M17 pfet_01v8_lvt 0.42 0.5  out2         out1         vdd_pix}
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

set ports {vdd_pix vdd_periph vss veh pd_k pd_a vth vbn reset ack_row
           lock_row lock_col req_row_n req_col_n}

# ---------------------------------------------------------------- rules
# Tracks are metal2, stubs and spines metal1, joined by 0.26 um vias.

set pitch     0.46
set track_w   0.26
set via_w     0.26
set stub_w    0.23
set gap_nfet  0.6
set gap_pfet  0.2
set row_gap   0.8
set x_start   0.0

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

proc tap {kind net x base channel} {
    global stubs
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
    lappend stubs [list $net [expr {$x + 0.25}] [expr {$base + 0.3}] $channel]
}

# ---------------------------------------------------------------- placement
# One pass per row: place the generated devices, note each terminal's
# stub position, and collect the nets of the row's two channels.

set top pixel
foreach old [glob -nocomplain *.mag] { file delete $old }
load $top -force
box 0 0 0 0

set y 0.0
set row_index 0
set stubs {}
foreach row $rows {
    lassign $row kind well devices

    set below {}
    set above {}
    foreach device $devices {
        lassign $device name type w l drain gate source
        foreach net [list $drain $source] { if {[lsearch $below $net] < 0} { lappend below $net } }
        if {[lsearch $above $gate] < 0} { lappend above $gate }
    }
    if {[lsearch $below $well] < 0} { lappend below $well }

    # channel below the row
    set channel_bottom $y
    set index 0
    foreach net $below {
        dict set track_y $row_index.below.$net [expr {$y + ($index + 0.5) * $pitch}]
        incr index
    }
    set y [expr {$y + [llength $below] * $pitch + $row_gap}]
    set base $y
    set height 0.0

    # taps at both ends keep every diffusion within the latch-up distance
    set x $x_start
    tap $kind $well $x $base $row_index.below
    set x [expr {$x + 0.5 + ($kind eq "nfet" ? $gap_nfet : 0.4)}]
    set row_left [expr {$x_start - 0.4}]

    foreach device $devices {
        lassign $device name type w l drain gate source
        if {$kind eq "nfet"} {
            set half [expr {$l / 2.0 + 0.29}]
            set below_diff 0.13
            set gate_low 0.16
            set gap $gap_nfet
        } else {
            set half [expr {$l / 2.0 + 0.47}]
            set below_diff 0.31
            set gate_low 0.205
            set gap $gap_pfet
        }
        box [grid $x] [grid [expr {$base - $below_diff}]] [grid $x] [grid [expr {$base - $below_diff}]]
        set params [sky130::sky130_fd_pr__${type}_defaults]
        dict set params w $w
        dict set params l $l
        dict set params guard 0
        dict set params botc 0
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
        select cell $name
        lassign [box values] left bottom right
        select clear
        set center [expr {($left + $right) / 2.0}]
        set half [expr {($right - $left) / 2.0}]
        if {abs($bottom + $below_diff - $base) > 0.003} {
            error "$name: diffusion placed at [expr {$bottom + $below_diff}], not $base"
        }

        set strip [expr {$l / 2.0 + 0.145}]
        lappend stubs [list $drain  [expr {$center + $strip}] $base $row_index.below]
        lappend stubs [list $source [expr {$center - $strip}] $base $row_index.below]
        set gate_top [expr {$base + $w + $gate_low + 0.23}]
        lappend stubs [list $gate $center $gate_top $row_index.above]
        set height [expr {max($height, $w + $gate_low + 0.23)}]
        set x [expr {$center + $half + $gap}]
    }
    set x [expr {$x - $gap + ($kind eq "nfet" ? $gap_nfet : 0.4)}]
    tap $kind $well $x $base $row_index.below
    set row_right [expr {$x + 0.9}]

    if {$kind eq "pfet"} {
        rect nwell $row_left [expr {$base - 0.5}] $row_right [expr {$base + $height + 0.4}]
    }

    # channel above the row
    set y [expr {$base + $height + $row_gap}]
    set index 0
    foreach net $above {
        dict set track_y $row_index.above.$net [expr {$y + ($index + 0.5) * $pitch}]
        incr index
    }
    set y [expr {$y + [llength $above] * $pitch + $row_gap}]
    incr row_index
}
set cell_top $y

# ---------------------------------------------------------------- stubs
# Each terminal drops a metal1 stub to its net's track in the channel.

dict for {key value} $track_y { dict set track_x $key {} }
foreach stub $stubs {
    lassign $stub net x y channel
    set key $channel.$net
    set ty [dict get $track_y $key]
    set h [expr {$stub_w / 2}]
    rect m1 [expr {$x - $h}] [expr {min($y, $ty)}] [expr {$x + $h}] [expr {max($y, $ty)}]
    via $x $ty
    dict lappend track_x $key $x
}

# ---------------------------------------------------------------- tracks and spines
# A net used in more than one channel gets a metal1 spine in the left
# margin, and its tracks run out to it.

set nets {}
dict for {key xs} $track_x {
    set net [lindex [split $key .] end]
    if {[lsearch $nets $net] < 0} { lappend nets $net }
}

set spine_x [expr {$x_start - 1.8}]
foreach net $nets {
    set keys [dict keys $track_x *.$net]
    set spine ""
    if {[llength $keys] > 1 || $net eq "pd_k" || $net eq "vss"} {
        set spine $spine_x
        set spine_x [expr {$spine_x - $pitch}]
        dict set spines $net $spine
    }
    set low 1e9
    set high -1e9
    foreach key $keys {
        set xs [dict get $track_x $key]
        set ty [dict get $track_y $key]
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        if {$spine ne ""} {
            set left [expr {$spine - 0.13}]
            via $spine $ty
        }
        set h [expr {$track_w / 2}]
        rect m2 $left [expr {$ty - $h}] $right [expr {$ty + $h}]
        dict set label_at $net [list [expr {$left + 0.13}] $ty]
        set low  [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
    }
    if {$spine ne ""} {
        dict set spine_span $net [list $low $high]
    }
}

# ---------------------------------------------------------------- C_int
# The MIM sits over the devices. Its top plate (pd_k) and bottom plate
# (vss) come down outside capm, on the left, to their spines, and no other
# metal3 comes within 1.15 um of the bottom plate.

set mim_x $x_start
set mim_y [expr {($cell_top - 22.4) / 2}]
box $mim_x $mim_y $mim_x $mim_y
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 22
dict set params l 22
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 {*}$params
set mim_cx [expr {$mim_x + 11.93}]
set mim_cy [expr {$mim_y + 11.2}]

proc drop {net y layer} {
    global spines spine_span mim_x mim_y
    set x [dict get $spines $net]
    lassign [dict get $spine_span $net] low high
    dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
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

dict for {net span} $spine_span {
    lassign $span low high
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
