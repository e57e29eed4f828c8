proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# VIAS
# Sizes are Magic's via areas, which hold the cut and its least enclosure
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.32}] [expr {$y - 0.2}] [expr {$x + 0.32}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

drc off
snap internal

# KIT DEVICES
# Each size is drawn once by the kit's generator in a scratch cell, renamed after the block,
# and placed with getcell; the generator centres the device on its origin.
set made [dict create]
load ${block}_scratch
proc device {model w l nf} {
    global made block
    set name [string map {. p} "${block}_${model}_w${w}_l${l}_n${nf}"]
    if {[dict exists $made $name]} { return $name }
    load ${block}_scratch
    set before [cellname list children ${block}_scratch]
    # the generator's w is one finger's
    set finger [expr {double($w) / $nf}]
    magic::gencell sky130::sky130_fd_pr__$model g[dict size $made] w $finger l $l nf $nf guard 0
    foreach cell [cellname list children ${block}_scratch] {
        if {[lsearch $before $cell] < 0} { cellname rename $cell $name }
    }
    dict set made $name 1
    load $block
    return $name
}

# ROUTING
# Devices sit in rows. Every source and drain finger rises on met2 to a met3 track of its net in
# the channel above the row, every gate finger falls on met2 to a track in the channel below.
# The tracks run to met4 risers, one for each net, beside the rows.
set tracks {}
set links {}

proc pitch_of {l} { return [expr {$l + 0.29}] }

proc channel_nets {items which} {
    set nets {}
    foreach item $items {
        lassign $item name model w l nf d g s
        set list [expr {$which eq "sd" ? [list $d $s] : [list $g]}]
        foreach net $list { if {[lsearch $nets $net] < 0} { lappend nets $net } }
    }
    return [lsort -command track_rank $nets]
}

# Track order in a channel: the nets of track_first first, those of track_last last, in their
# order, the rest by name between; the block sets both lists before it sources this file.
proc track_rank {a b} {
    global track_first track_last
    set ka [list [expr {[lsearch $track_first $a] < 0 ? 10 : [lsearch $track_first $a]}] [lsearch $track_last $a] $a]
    set kb [list [expr {[lsearch $track_first $b] < 0 ? 10 : [lsearch $track_first $b]}] [lsearch $track_last $b] $b]
    foreach x $ka y $kb {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

proc track_y {top index} { return [expr {$top - 0.35 - 0.7 * $index}] }

proc stub {x y net ty} {
    global tracks
    rect m2 [expr {$x - 0.16}] [expr {min($y, $ty) - 0.19}] [expr {$x + 0.16}] [expr {max($y, $ty) + 0.19}]
    via2 $x $ty
    lappend tracks [list $net $ty $x]
}

proc tap_strip {kind net x1 x2 y} {
    global links
    set diff [expr {$kind eq "p" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $diff $x1 $y [expr {$x2}] [expr {$y + 0.41}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.12}] [expr {$x2 - 0.2}] [expr {$y + 0.29}]
    rect li [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.12}] [expr {$x2 - 0.2}] [expr {$y + 0.29}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y + 0.06}] [expr {$x2 - 0.14}] [expr {$y + 0.35}]
    lappend links [list $net [expr {$y + 0.205}] $x2]
}

# One row of kit devices, pfets in an n-well of their own or nfets on the substrate, from the
# upper edge ytop down; returns its lower edge. Each item: name model w l nf drain gate source.
# The tap strips above and below the devices go to tapnet, margin from the channels.
proc row {kind items x0 ytop {tapnet ""} {margin 0.3}} {
    global row_taps gate_pads
    set sd [channel_nets $items sd]
    set gates [channel_nets $items g]
    set hw 0
    foreach item $items {
        lassign $item name model w l nf
        set hw [expr {max($hw, double($w) / $nf / 2.0)}]
    }
    set channel_low [expr {$ytop - 0.7 * [llength $sd]}]
    set tap_high [expr {$channel_low - $margin}]
    set yc [expr {$tap_high - 0.41 - 0.45 - $hw - 0.39}]
    set tap_low [expr {$yc - $hw - 0.70 - 0.45 - 0.41}]
    set gate_top [expr {$tap_low - $margin}]
    set x $x0
    foreach item $items {
        lassign $item name model w l nf d g s
        set p [pitch_of $l]
        set fw [expr {double($w) / $nf / 2.0}]
        set half [expr {$nf * $p / 2.0}]
        set xc [expr {$x + 0.46 + $half + 0.145}]
        getcell [device $model $w $l $nf] child 0 0 parent [um $xc] [um $yc]
        identify $name
        # SOURCE AND DRAIN FINGERS
        # A lone device's two columns sit 0.44 um apart at L 0.15, too close for two met2
        # stubs, so its vias step 0.3 um outward.
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$xc - $half + $k * $p}]
            set net [expr {$k % 2 ? $d : $s}]
            set vx $cx
            if {$nf == 1} { set vx [expr {$cx + ($k ? 0.3 : -0.3)}] }
            set vy [expr {$yc + $fw - 0.16}]
            rect m1 [expr {min($vx - 0.16, $cx - 0.115)}] [expr {$vy - 0.16}] [expr {max($vx + 0.16, $cx + 0.115)}] [expr {$yc + $fw}]
            via1 $vx $vy
            stub $vx $vy $net [track_y $ytop [lsearch $sd $net]]
        }
        # GATE FINGERS
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$xc - $half + ($k + 0.5) * $p}]
            set gy [expr {$yc - $fw - 0.54}]
            rect m1 [expr {$gx - 0.16}] [expr {$gy - 0.16}] [expr {$gx + 0.16}] [expr {$yc - $fw - 0.16}]
            via1 $gx $gy
            set ty [track_y $gate_top [lsearch $gates $g]]
            stub $gx $gy $g $ty
            dict set gate_pads $name [list $gx $gy]
            # the generator's upper gate pad at L 0.15 is under met1's least area
            if {$l < 0.3} {
                rect m1 [expr {$gx - 0.145}] [expr {$yc + $fw + 0.16}] [expr {$gx + 0.145}] [expr {$yc + $fw + 0.46}]
            }
        }
        set x [expr {$xc + $half + 0.145 + 1.0 + 0.315}]
    }
    set net [expr {$tapnet ne "" ? $tapnet : $kind eq "p" ? "VDD" : "VSS"}]
    set row_taps [list [expr {$x0 - 0.5}] $tap_low [expr {$x + 0.5}] $tap_high]
    tap_strip $kind $net [expr {$x0 - 0.5}] [expr {$x + 0.5}] [expr {$tap_high - 0.41}]
    tap_strip $kind $net [expr {$x0 - 0.5}] [expr {$x + 0.5}] $tap_low
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 1.0}] [expr {$tap_low - 0.3}] [expr {$x + 1.0}] [expr {$tap_high + 0.3}]
    }
    return [expr {$gate_top - 0.7 * [llength $gates]}]
}

# ANTENNA DIODE
# EN reaches no diffusion in the block, so its small gates collect the charge of the long met3
# and met4 runs while those are etched. The kit's N+ diode to the substrate (VSS) sits under
# the gate pad of one EN gate, joined on met1, and stays reverse-biased at either level of EN.
# Its P+ ring stops 0.245 um under the pad's poly contact (licon.9 with psdm.5a, 0.235 um).
proc antenna_diode {name instance} {
    global gate_pads block
    set cell ${block}_diode_pw2nd_05v5_w0p45_l0p45
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load ${block}_scratch
        set before [cellname list children ${block}_scratch]
        magic::gencell sky130::sky130_fd_pr__diode_pw2nd_05v5 gd w 0.45 l 0.45
        foreach child [cellname list children ${block}_scratch] {
            if {[lsearch $before $child] < 0} { cellname rename $child $cell }
        }
        load $block
    }
    lassign [dict get $gate_pads $name] gx gy
    set yd [expr {$gy - 0.8}]
    getcell $cell child 0 0 parent [um $gx] [um $yd]
    identify $instance
    rect m1 [expr {$gx - 0.16}] $yd [expr {$gx + 0.16}] $gy
}

# RISERS
# One met4 riser for each net that leaves its channel, left to right in this order, 0.7 um apart.
# Tracks and tap strips reach their riser through vias; risers of ports run to the edge where the
# port sits. A net of one channel is joined by its track alone.
proc risers {order x0 ports low high} {
    global tracks links
    set reach [dict create]
    foreach net $order { dict set reach $net {} }
    foreach track $tracks {
        lassign $track net y x
        dict lappend spans $net,$y $x
    }
    foreach key [dict keys $spans] {
        lassign [split $key ,] net y
        if {[lsearch $order $net] < 0 && [llength [dict keys $spans $net,*]] > 1} {
            error "$net leaves its channel but has no riser"
        }
        set xs [dict get $spans $key]
        if {[lsearch $order $net] < 0} {
            rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.17}]
            continue
        }
        set rx [expr {$x0 + [lsearch $order $net] * 0.7}]
        set xs [dict get $spans $key]
        set x1 [expr {min([tcl::mathfunc::min {*}$xs], $rx) - 0.2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $rx) + 0.2}]
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
        via3 $rx $y
        dict lappend reach $net $y
    }
    foreach link $links {
        lassign $link net y x
        set rx [expr {$x0 + [lsearch $order $net] * 0.7}]
        rect m1 [expr {min($x, $rx) - 0.16}] [expr {$y - 0.145}] [expr {max($x, $rx) + 0.16}] [expr {$y + 0.145}]
        via1 $rx $y
        via2 $rx $y
        via3 $rx $y
        dict lappend reach $net $y
    }
    foreach net $order {
        set rx [expr {$x0 + [lsearch $order $net] * 0.7}]
        set ys [dict get $reach $net]
        if {$ys eq ""} { continue }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y1 + 1.0)}]
        if {[dict exists $ports $net]} {
            lassign [dict get $ports $net] edge index
            if {$edge eq "top" || $edge eq "both"} { set y2 $high }
            if {$edge eq "bottom" || $edge eq "both"} { set y1 $low }
        }
        rect m4 [expr {$rx - 0.2}] $y1 [expr {$rx + 0.2}] $y2
    }
}

proc label_ports {order x0 ports low high} {
    foreach net [dict keys $ports] {
        lassign [dict get $ports $net] edge index
        set rx [expr {$x0 + [lsearch $order $net] * 0.7}]
        if {$edge eq "top"} {
            port_label $net m4 [expr {$rx - 0.2}] [expr {$high - 0.4}] [expr {$rx + 0.2}] $high $index
        } else {
            port_label $net m4 [expr {$rx - 0.2}] $low [expr {$rx + 0.2}] [expr {$low + 0.4}] $index
        }
    }
}
