proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# VIAS
# Magic's via areas, which hold the cut and its least enclosure
proc via3 {x y {pad 0.5}} {
    set h [expr {$pad / 2.0}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Vertical and horizontal runs of width w centred on a line
proc vrun {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc hrun {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

drc off
snap internal
units microns

# LEAVES
# Outline and port rectangles of each drawn block, read from its labels, so that the joins
# follow the blocks as drawn.
set leaves {unit_array switch_row swing_bias bias_gen bias_helper}
foreach cell $leaves {
    load $cell
    select top cell
    dict set outline $cell [box values]
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set name [port $i name]
        findlabel $name
        dict set pins $cell $name [box values]
        if {[port $i next] < 0} { break }
    }
}

proc pin {cell name {offset {0 0}}} {
    global pins place
    lassign [dict get $pins $cell $name] x1 y1 x2 y2
    lassign [dict get $place $cell] dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc edge {cell side} {
    global outline place
    lassign [dict get $outline $cell] x1 y1 x2 y2
    lassign [dict get $place $cell] dx dy
    switch $side {
        left { return [expr {$x1 + $dx}] }
        right { return [expr {$x2 + $dx}] }
        bottom { return [expr {$y1 + $dy}] }
        top { return [expr {$y2 + $dy}] }
    }
}

# FLOORPLAN
# The array at the origin as drawn. The switch row on its right, every VS pad level with its
# slot; swing_bias under the array behind a channel of horizontal met4 runs; bias_gen and
# bias_helper under swing_bias behind a band of met4 jogs; a channel of met3 runs along the
# bottom edge, where IREF, RANGE, EN, VDD and VSS leave. met5 carries the long vertical runs.
set channel_top -22.0
set channel_pitch 2.0
set channel_nets {IOUT VSS VDD EN VCD VSWL VSWH}
set channel_low [expr {$channel_top - 1.9 - ([llength $channel_nets] - 1) * $channel_pitch - 2.0}]
proc channel_y {net} {
    global channel_top channel_pitch channel_nets
    return [expr {$channel_top - 1.9 - [lsearch $channel_nets $net] * $channel_pitch}]
}

lassign [dict get $outline unit_array] ax1 ay1 ax2 ay2
lassign [dict get $outline swing_bias] sx1 sy1 sx2 sy2
lassign [dict get $outline switch_row] rx1 ry1 rx2 ry2
lassign [dict get $outline bias_gen] bx1 by1 bx2 by2
lassign [dict get $outline bias_helper] hx1 hy1 hx2 hy2
set core_left $ax1
set core_right [expr {$ax1 + $sx2 - $sx1}]
dict set place unit_array {0 0}
dict set place swing_bias [list [expr {$ax1 - $sx1}] [expr {$channel_low - $sy2}]]
dict set place switch_row [list [expr {$core_right - $rx2}] [expr {-$ry1}]]
set band_top [expr {$channel_low - ($sy2 - $sy1) - 12.0}]
dict set place bias_helper [list [expr {$core_right - $hx2}] [expr {$band_top - $hy2}]]
dict set place bias_gen [list [expr {$core_right - ($hx2 - $hx1) - 2.0 - $bx2}] [expr {$band_top - $by2}]]
set bottom_channel [expr {$band_top - ($by2 - $by1)}]
set core_bottom [expr {$bottom_channel - 9.0}]
set core_top [expr {max($ay2, [edge switch_row top])}]

load stovik_core
box 0 0 0 0
foreach {cell instance} {unit_array xarray switch_row xrow swing_bias xswing bias_gen xbias bias_helper xhelper} {
    lassign [dict get $place $cell] dx dy
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    identify $instance
}

# CELL NODES
# Each array strap (met3) runs on in its own column to the level of its pair's pad, then climbs
# to met5, which crosses the array's VSS mesh to the pad. The mesh below shields the run.
for {set k 0} {$k < 19} {incr k} {
    lassign [pin unit_array VS$k] x1 y1 x2 y2
    lassign [centre [pin switch_row VS$k]] px py
    set sx [expr {($x1 + $x2) / 2.0}]
    rect m3 $x1 [expr {min($y1, $py - 0.3)}] $x2 [expr {max($y2, $py + 0.3)}]
    via3 $sx $py
    via4 $sx $py
    hrun m5 $py $sx $px 1.6
    via4 $px $py
}

# DIODE UNITS
# The 8 diode units' drains join VG at the array's left edge, where their strap runs beside the
# left-hand VG strap
lassign [pin unit_array VDIODE] x1 y1 x2 y2
rect m3 [lindex [pin unit_array VG] 2] $y1 $x1 $y2

# CHANNEL UNDER THE ARRAY
# One met4 run per net between the array's VSS bar and swing_bias. The switch row's rails and
# swing_bias's ports reach their run on met3 and drop a via3 onto it.
proc drop {rect y} {
    lassign $rect x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m3 $x1 [expr {min($y1, $y - 0.25)}] $x2 [expr {max($y2, $y + 0.25)}]
    via3 $x $y
    return $x
}

proc channel_run {net ends} {
    set y [channel_y $net]
    hrun m4 $y [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 1.0
    return $y
}

set riser_x [dict create EN [expr {$core_right - 16.0}] VDD [expr {$core_right - 10.0}] VSS [expr {$core_right - 4.0}]]
foreach net {VCD VSWL VSWH EN VDD} {
    set y [channel_y $net]
    set ends [list [drop [pin switch_row $net] $y] [drop [pin swing_bias $net] $y]]
    if {[dict exists $riser_x $net]} { lappend ends [dict get $riser_x $net] }
    channel_run $net $ends
}
set y [channel_y VSS]
set ends [list [drop [pin switch_row VSS] $y] [expr {$ax2 - 8.0}] [dict get $riser_x VSS]]
channel_run VSS $ends
# VSS run up into the array's bar
rect m4 [expr {$ax2 - 8.5}] $y [expr {$ax2 - 0.5}] $ay1
# swing_bias's VSS port straight up into the bar, crossing the runs on met3
lassign [pin swing_bias VSS] x1 y1 x2 y2
rect m3 $x1 $y1 $x2 [expr {$ay1 + 1.0}]

# IOUT leaves at the right edge, level with its run
set y [channel_y IOUT]
set ends [list [drop [pin switch_row IOUT] $y] $core_right]
hrun m4 $y [lindex $ends 0] [expr {$core_right - 0.5}] 1.0

# BIAS TO THE ARRAY AND SWING_BIAS
# VG and VC leave bias_gen's top edge on met4 jogs, climb to met5 between VSS shields, cross
# swing_bias, the channel and the array's VSS bar, and drop below the array's lowest VS run to
# met4 runs that meet their right-hand straps, which run on down in their own columns.
proc jog {rect y x} {
    lassign $rect x1 y1 x2 y2
    set px [expr {($x1 + $x2) / 2.0}]
    vrun m4 $px $y2 $y 0.4
    hrun m4 $y $px $x 0.4
}

# The array's right-hand VG and VC straps sit past its 19 VS straps and a VSS strap, at the
# pitches of layout/unit_array.tcl; only the left-hand ones carry labels.
set vs0_x [lindex [pin unit_array VS0] 0]
set strap_low [lindex [pin unit_array VG] 3]
set vg_right [expr {$vs0_x + 19 * 0.9 + 1.9}]
set vc_right [expr {$vg_right + 1.2}]
dict set strap_right VG [list $vg_right [expr {$vg_right + 0.3}] [expr {$vg_right + 0.6}] $strap_low]
dict set strap_right VC [list $vc_right [expr {$vc_right + 0.3}] [expr {$vc_right + 0.6}] $strap_low]

set vg_pin [pin bias_gen VG]
set vc_pin [pin bias_gen VC]
set ibias_pin [pin bias_gen IBIAS]
set shield_pitch 3.2
# Both leave to the left, VC above VG, so that neither crosses the other or IBIAS
set vc_x [expr {[lindex $vg_pin 0] - 3.0}]
set vg_x [expr {$vc_x - 2 * $shield_pitch}]
set vg_land 2.0
set vc_land 5.5
set band_low [expr {$band_top + 1.5}]
jog $vg_pin [expr {$band_low}] $vg_x
via4 $vg_x $band_low
jog $vc_pin [expr {$band_low + 3.0}] $vc_x
via4 $vc_x [expr {$band_low + 3.0}]
foreach {x low land strap} [list $vg_x $band_low $vg_land VG $vc_x [expr {$band_low + 3.0}] $vc_land VC] {
    vrun m5 $x $low $land 1.6
    via4 $x $land
    set gate_strap [dict get $strap_right $strap]
    hrun m4 $land $x [lindex $gate_strap 1] 0.8
    via3 [lindex $gate_strap 1] $land
    rect m3 [lindex $gate_strap 0] $land [lindex $gate_strap 2] [lindex $gate_strap 3]
}
# VSS shields beside and between VG and VC, into the bar
foreach x [list [expr {$vg_x - $shield_pitch}] [expr {$vg_x + $shield_pitch}] [expr {$vc_x + $shield_pitch}]] {
    vrun m5 $x $band_low [expr {$ay1 + 17.0}] 1.6
    via4 $x [expr {$ay1 + 10.0}]
}

# IBIAS to swing_bias's port at its top edge, on met5 over swing_bias
lassign [centre [pin swing_bias IBIAS]] ix iy
jog $ibias_pin [expr {$band_low + 6.0}] $ix
via4 $ix [expr {$band_low + 6.0}]
vrun m5 $ix [expr {$band_low + 6.0}] $iy 1.6
via4 $ix $iy
via3 $ix $iy

# BUS and IN, bias_gen to bias_helper
foreach {net y} [list IN [expr {$band_low}] BUS [expr {$band_low + 2.5}]] {
    set from [pin bias_gen $net]
    set to [pin bias_helper $net]
    lassign [centre $to] tx ty
    jog $from $y $tx
    vrun m4 $tx [lindex $to 3] $y 0.4
}

# BOTTOM CHANNEL AND SUPPLIES
# EN, VDD and VSS run on met3 under bias_gen, where bias_gen's and bias_helper's ports drop to
# them, and climb on met5 past bias_helper and swing_bias to their runs in the top channel.
# VSS and VDD drop at 42 uA, the full scale of the high range and the bias, worst case:
#   met5 riser, 4 um wide, 0.0285 ohm/sq, about 350 um long       2.5 ohm     0.11 mV
#   met3 bottom run, 2 um wide, 0.047 ohm/sq, about 100 um long  2.4 ohm     0.10 mV
#   met4 top run and tab to the array's bar, 1 um by 40 um        1.9 ohm     0.08 mV
#   pin to the array's bar                                                    0.29 mV
# The array's own mesh adds 13 uV; the diode units share the bar, so a common drop moves VG
# with the units it biases.
set bottom_nets {EN VDD VSS}
proc bottom_y {net} {
    global bottom_channel bottom_nets
    return [expr {$bottom_channel - 1.5 - [lsearch $bottom_nets $net] * 2.5}]
}
set pin_x [dict create EN [expr {$core_right - 39.0}] VDD [expr {$core_right - 31.0}] VSS [expr {$core_right - 23.0}]]
foreach net $bottom_nets {
    set y [bottom_y $net]
    set xs {}
    foreach cell {bias_gen bias_helper} {
        lassign [pin $cell $net] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        vrun m4 $x $y1 $y 0.4
        via3 $x $y 0.4
        lappend xs $x
    }
    set rx [dict get $riser_x $net]
    set px [dict get $pin_x $net]
    lappend xs $rx $px
    hrun m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 2.0
    # riser to the top channel
    via3 $rx $y
    via4 $rx $y
    set top [channel_y $net]
    vrun m5 $rx $y $top [expr {$net eq "EN" ? 1.6 : 4.0}]
    via4 $rx $top
    # pin at the bottom edge
    via3 $px $y
    rect m4 [expr {$px - 1.0}] $core_bottom [expr {$px + 1.0}] [expr {$y + 0.25}]
}

# PINS
# On metal at the core's edge, in stovik_core's port order
set index 1
foreach net {IOUT IREF RANGE EN} {
    switch $net {
        IOUT {
            set y [channel_y IOUT]
            port_label IOUT m4 [expr {$core_right - 1.0}] [expr {$y - 0.5}] $core_right [expr {$y + 0.5}] $index
        }
        IREF - RANGE {
            lassign [pin bias_gen $net] x1 y1 x2 y2
            rect m4 $x1 $core_bottom $x2 $y1
            port_label $net m4 $x1 $core_bottom $x2 [expr {$core_bottom + 0.4}] $index
        }
        EN {
            set px [dict get $pin_x EN]
            port_label EN m4 [expr {$px - 1.0}] $core_bottom [expr {$px + 1.0}] [expr {$core_bottom + 1.0}] $index
        }
    }
    incr index
}
foreach net {U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 B0 B1 B2 B3} {
    lassign [pin switch_row $net] x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 $y2
    port_label $net m2 $x1 $y1 $x2 $y2 $index
    incr index
}
foreach net {VDD VSS} {
    set px [dict get $pin_x $net]
    port_label $net m4 [expr {$px - 1.0}] $core_bottom [expr {$px + 1.0}] [expr {$core_bottom + 1.0}] $index
    incr index
}

select top cell
puts "stovik_core outline [box values]"
save stovik_core
gds write stovik_core
