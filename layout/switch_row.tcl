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

# CONTACTS AND VIAS
# Each is centred on (x, y) with its metals at the kit's least enclosure or a little more.
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li or m1 up to a rail of m3
proc rail_tap {x y {from li}} {
    if {$from eq "li"} { mcon $x $y }
    via1 $x $y
    via2 $x $y
}

proc pcon {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.09}] [expr {$y - 0.17}] [expr {$x + 0.09}] [expr {$y + 0.17}]
    mcon $x $y
}

# DEVICES
# A vertical diffusion strip from x0 to x1 (the finger width) with horizontal gates: contact
# rows at the centres in ys, gates {centre length} between them. Poly runs from px0 to px1.
proc strip {diff fet x0 x1 ys gates px0 px1} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect $diff $x0 [expr {$low - 0.145}] $x1 [expr {$high + 0.145}]
    foreach gate $gates {
        lassign $gate yc length
        set half [expr {$length / 2.0}]
        rect poly $px0 [expr {$yc - $half}] $px1 [expr {$yc + $half}]
        rect $fet $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]
    }
    set contact [expr {$diff eq "ndiff" ? "ndiffc" : "pdiffc"}]
    foreach y $ys {
        rect $contact [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
        rect li [expr {$x0 - 0.02}] [expr {$y - 0.085}] [expr {$x1 + 0.02}] [expr {$y + 0.085}]
    }
}

proc hli {x0 x1 y} { rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}] }
proc hm1 {x0 x1 y} { rect m1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}] }
proc hm2 {x0 x1 y} { rect m2 $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}] }
proc vm1 {x y0 y1} { rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1 }

drc off
snap internal
load switch_row
box 0 0 0 0

# FLOORPLAN
# One slot per cell, 21 um tall, stacked from the bottom in this order of cells; the binary
# cells sit in the middle, where their tracks leave the array.
set slot_cells {4 5 6 7 8 9 10 11 0 1 2 3 12 13 14 15 16 17 18}
set pitch 21.0
set centre 10.5
set row_height [expr {[llength $slot_cells] * $pitch}]
set width 23.3

# Columns from the left edge, in um
set pad_x 1.1
set pair_tap {2.3 2.71}
set iout_bar {2.9 3.3}
set vs_bar {3.55 3.85}
set pair {4.2 4.62}
set pair_gate_bar {4.85 5.15}
set ring_left 5.45
set dnwell_left 5.85
set hole_left 6.88
set body_tap {7.05 7.46}
set dump {7.75 9.75}
set dump_gate_bar {9.95 10.25}
set hole_right 10.4
set vdd_bar {10.7 11.1}
set dnwell_right 11.43
set ring_right 11.83
set out_tap {12.0 12.41}
set vswl_bar {12.6 12.9}
set out_n {13.25 13.67}
set sw_bar {13.9 14.26}
set out_gate_bar {14.6 14.9}
set well_left 15.95
set out_p {16.2 16.62}
set vswh_bar {16.9 17.2}
set ntap {17.5 17.91}
set vdde_bar {18.1 18.4}
set logic_p_right 19.59
set well_right 20.95
set logic_n {21.6 22.02}
set logic_tap {22.3 22.71}
set tracks {20.01 20.49 20.97}

# RAILS
# met3, the whole row. VDD and VSS each run twice, joined by met4 straps in every slot.
# Drivers' supply: about 0.2 mA peak each for under 1 ns, 3.8 mA if all 19 switch at once;
# 2 uA average at 2.6 MS/s. VDD (0.8 + 0.6 um) and VSS (0.6 + 1.1 um) of met3 at 0.047 ohm/sq
# over 399 um are 7 ohm and 6 ohm end to end, with straps every 21 um: under 15 mV at the
# far slot for the peak, 0.01 mV for the average.
set rails {
    IOUT 2.5 4.7
    VCD 9.75 10.45
    VDD 10.75 11.55
    VSS 11.85 12.45
    VSWL 12.75 13.35
    VSWH 16.45 17.15
    VDD 17.45 18.05
    EN 20.67 21.27
    VSS 22.2 23.3
}
foreach {name x0 x1} $rails {
    rect m3 $x0 0 $x1 $row_height
}

# WELLS AND TAP STRIPS
# The dump cascodes sit in isolated p-wells: one deep n-well under the column, an n-well ring
# 0.4 um outside and 1.03 um inside it, and a hole in the ring for each slot.
# The top slot's hole needs the well to reach 0.8 um past the row
rect nwell $ring_left 0 $ring_right [expr {$row_height + 0.8}]
rect dnwell $dnwell_left 0.4 $dnwell_right [expr {$row_height + 0.4}]
rect nwell $well_left 0 $well_right $row_height
foreach {x0 x1} [concat $pair_tap $out_tap $logic_tap] {
    rect psd $x0 0.2 $x1 [expr {$row_height - 0.2}]
    rect psc [expr {$x0 + 0.12}] 0.32 [expr {$x1 - 0.12}] [expr {$row_height - 0.32}]
    rect li [expr {$x0 + 0.08}] 0.24 [expr {$x1 - 0.08}] [expr {$row_height - 0.24}]
}

# VDD tap strip of the drivers' n-well, broken beside each header MEH
set ntap_gaps {}
set ntap_low 0.2
for {set slot 0} {$slot < [llength $slot_cells]} {incr slot} {
    set y0 [expr {$slot * $pitch}]
    lappend ntap_gaps [expr {$y0 + 8.665}] [expr {$y0 + 12.335}]
}
lappend ntap_gaps [expr {$row_height - 0.2}] {}
set piece_low $ntap_low
foreach {gap_low gap_high} $ntap_gaps {
    rect nsd 17.5 $piece_low 17.91 $gap_low
    rect nsc 17.62 [expr {$piece_low + 0.12}] 17.79 [expr {$gap_low - 0.12}]
    rect li 17.58 [expr {$piece_low + 0.04}] 17.83 [expr {$gap_low - 0.04}]
    set piece_low $gap_high
}

# SLOTS
set pair_pitch 0.58
set out_pitch 0.63
set gap_space 0.31
set row_names {}
foreach cell $slot_cells {
    lappend weights [expr {$cell < 4 ? 1 << $cell : 16}]
}

for {set slot 0} {$slot < [llength $slot_cells]} {incr slot} {
    set cell [lindex $slot_cells $slot]
    set w [lindex $weights $slot]
    set y0 [expr {$slot * $pitch}]
    set yc [expr {$y0 + $centre}]
    set input [expr {$cell < 4 ? "B$cell" : "U[expr {$cell - 4}]"}]

    # PAIR
    # MSW below the middle, MSWB above it, on one strip with the cell node VS on the shared
    # rows; one finger per unit, every weight-16 pair the same.
    set ys {}
    set gates {}
    for {set m -$w} {$m <= $w} {incr m} {
        lappend ys [expr {$yc + $m * $pair_pitch}]
        if {$m < $w} { lappend gates [list [expr {$yc + ($m + 0.5) * $pair_pitch}] 0.3] }
    }
    strip ndiff nfetlvt 4.2 4.62 $ys $gates 4.07 5.0
    set sw_y [expr {$yc - 4.64}]
    set swb_y [expr {$yc + 4.64}]
    rect poly 4.85 [expr {min($yc - ($w - 0.5) * $pair_pitch - 0.15, $sw_y - 0.165)}] 5.15 [expr {$yc - 0.14}]
    rect poly 4.85 [expr {$yc + 0.14}] 5.15 [expr {max($yc + ($w - 0.5) * $pair_pitch + 0.15, $swb_y + 0.165)}]
    rect li 3.55 [expr {$yc - $w * $pair_pitch - 0.085}] 3.85 [expr {$yc + $w * $pair_pitch + 0.085}]
    set iout_rows {}
    for {set m -$w} {$m <= $w} {incr m} {
        set y [expr {$yc + $m * $pair_pitch}]
        if {$m % 2 == 0} {
            hli 3.55 4.64 $y
        } elseif {$m < 0} {
            mcon 4.41 $y
            hm1 2.9 4.555 $y
            via1 3.1 $y
            via2 3.1 $y
            lappend iout_rows $y
        } else {
            # Keep DD on li, off met1: after its switch turns off DD creeps up for
            # microseconds, and met1 beside VS and under the IOUT rail coupled that into IOUT
            hli 4.18 7.13 $y
        }
    }
    rect m1 2.9 [expr {[tcl::mathfunc::min {*}$iout_rows] - 0.145}] 3.3 [expr {[tcl::mathfunc::max {*}$iout_rows] + 0.145}]
    foreach y [list $sw_y $swb_y] {
        pcon 5.0 $y
        via1 5.0 $y
        hm2 5.0 14.08 $y
    }

    # VS PAD
    mcon 3.7 $yc
    via1 3.7 $yc
    hm2 0.92 3.88 $yc
    via2 $pad_x $yc
    via3 $pad_x $yc
    rect m4 0 [expr {$yc - 1.1}] 2.2 [expr {$yc + 1.1}]
    port_label VS$cell m4 0 [expr {$yc - 1.1}] 2.2 [expr {$yc + 1.1}] [expr {$cell + 1}]

    # DUMP CASCODE
    # MCD in its slot's hole in the n-well ring; its rows line up with MSWB's, so DD crosses
    # on li to the body tap strip, which joins the DD rows.
    set ys {}
    set gates {}
    for {set m 0} {$m <= $w} {incr m} {
        lappend ys [expr {$yc + $m * $pair_pitch}]
        if {$m < $w} { lappend gates [list [expr {$yc + ($m + 0.5) * $pair_pitch}] 0.3] }
    }
    set top [expr {$yc + $w * $pair_pitch}]
    box values [um $hole_left] [um [expr {$yc - 0.6}]] [um $hole_right] [um [expr {$top + 0.545}]]
    erase nwell
    strip ndiff nfetlvt 7.75 9.75 $ys $gates 7.62 10.1
    set vcd_y [expr {$yc + $pair_pitch}]
    rect poly 9.95 [expr {$yc + 0.5 * $pair_pitch - 0.15}] 10.25 [expr {max($yc + ($w - 0.5) * $pair_pitch + 0.15, $vcd_y + 0.165)}]
    for {set m 0} {$m <= $w} {incr m} {
        set y [expr {$yc + $m * $pair_pitch}]
        if {$m % 2 == 0} {
            mcon 9.5 $y
            hm1 9.355 11.1 $y
        } else {
            hli 7.13 9.77 $y
        }
    }
    rect psd 7.05 [expr {$yc - 0.145}] 7.46 [expr {$top + 0.145}]
    rect psc 7.17 [expr {$yc - 0.025}] 7.34 [expr {$top + 0.025}]
    rect li 7.13 [expr {$yc - 0.105}] 7.38 [expr {$top + 0.105}]
    pcon 10.1 $vcd_y
    via1 10.1 $vcd_y
    via2 10.1 $vcd_y

    # RING TAP AND VDD
    set y [expr {$yc - 2.0}]
    rect nsd 7.95 [expr {$y - 0.205}] 10.05 [expr {$y + 0.205}]
    rect nsc 8.07 [expr {$y - 0.085}] 9.93 [expr {$y + 0.085}]
    rect li 7.99 [expr {$y - 0.085}] 10.01 [expr {$y + 0.085}]
    mcon 9.8 $y
    hm1 9.655 11.1 $y
    rect m1 10.7 $y0 11.1 [expr {$y0 + $pitch}]
    foreach y [list $yc [expr {$yc - 2.0}]] {
        via1 10.95 $y
        via2 10.95 $y
    }

    # OUTPUT STAGE
    # MDSW and MUSW below the middle, MDSWB and MUSWB above it, sharing the VSWL and VSWH rows;
    # the pull-down and pull-up of a finger share one gate.
    set ys {}
    set n_gates {}
    set p_gates {}
    for {set k -$w} {$k <= $w} {incr k} {
        lappend ys [expr {$yc + $k * $out_pitch}]
        if {$k < $w} {
            set g [expr {$yc + ($k + 0.5) * $out_pitch}]
            lappend n_gates [list $g 0.15]
            lappend p_gates [list $g 0.35]
        }
    }
    strip ndiff nfet 13.25 13.67 $ys $n_gates 13.12 14.75
    strip pdiff pfetlvt 16.2 16.62 $ys $p_gates 14.75 16.75
    set a_y [expr {$yc - 5.04}]
    set b_y [expr {$yc + 7.56}]
    rect poly 14.6 [expr {min($yc - ($w - 0.5) * $out_pitch - 0.175, $a_y - 0.165)}] 14.9 [expr {$yc - 0.14}]
    rect poly 14.6 [expr {$yc + 0.14}] 14.9 [expr {max($yc + ($w - 0.5) * $out_pitch + 0.175, $b_y + 0.165)}]
    set span [expr {$w * $out_pitch + 0.085}]
    rect li 12.6 [expr {$yc - $span}] 12.9 [expr {$yc + $span}]
    rect li 16.9 [expr {$yc - $span}] 17.2 [expr {$yc + $span}]
    set sw_rows {}
    for {set k -$w} {$k <= $w} {incr k} {
        set y [expr {$yc + $k * $out_pitch}]
        if {$k % 2 == 0} {
            hli 12.6 13.69 $y
            hli 16.18 17.2 $y
        } else {
            mcon 13.46 $y
            mcon 16.41 $y
            hm1 13.315 16.555 $y
            via1 14.08 $y
            lappend sw_rows $y
        }
    }
    set sw_low [expr {min([tcl::mathfunc::min {*}$sw_rows], $sw_y)}]
    set swb_high [expr {max([tcl::mathfunc::max {*}$sw_rows], $swb_y)}]
    rect m2 13.9 [expr {$sw_low - 0.18}] 14.26 [expr {$yc - 0.45}]
    rect m2 13.9 [expr {$yc + 0.45}] 14.26 [expr {$swb_high + 0.18}]
    foreach y [list $a_y $b_y] {
        pcon 14.75 $y
        via1 14.75 $y
        hm2 14.75 [lindex $tracks 2] $y
    }
    rail_tap 13.05 $yc
    rail_tap 16.8 $yc
    rail_tap 12.2 $yc

    # LOGIC
    # Pull-ups on the left strip, pull-downs on the right, one gate across both; the gap
    # between them holds three met1 tracks (T1 to T3) and every gate's poly contact. From the
    # bottom: delay chain A, NOR A, the input inverters, the header MEH with MSO and MSBO,
    # the EN inverter, delay chain B, NOR B. Each chain and its NOR is a copy of the other.
    lassign $tracks t1 t2 t3
    set islands [list \
        chain_a 0.755 0.42 pfet [list {c N3 N3 t3} {g 0.6 0.6 t1} {c VDDE VSS -} {g 0.6 0.6 t3} {c N4 N4 t2}] \
        nor_a 4.125 0.84 pfet [list {c VDDE A t3} {g 0.15 0.15 t1} {c XA VSS -} {g 0.15 0.15 t2} {c A A t3}] \
        input 6.595 0.84 pfet [list {c N1 N1 t2} {g 0.15 0.15 t3} {c VDDE VSS -} {g 0.15 0.15 t2} {c N2 N2 t1}] \
        header 9.065 2.0 pfethvt [list {c VDDE SW t3} {g 0.5 0.15 t1} {c VDD VSS -} {g 0.5 0.15 t1} {c VDDE SWB t3}] \
        enable 12.235 0.42 pfethvt [list {c ENB ENB t1} {g 0.15 0.15 t3} {c VDD VSS -}] \
        chain_b 13.765 0.42 pfet [list {c N5 N5 t3} {g 0.6 0.6 t1} {c VDDE VSS -} {g 0.6 0.6 t3} {c N6 N6 t2}] \
        nor_b 17.135 0.84 pfet [list {c VDDE B t3} {g 0.15 0.15 t1} {c XB VSS -} {g 0.15 0.15 t2} {c B B t3}] \
    ]
    set vdde_rows {}
    foreach {name low pw pfet rows} $islands {
        set y [expr {$y0 + $low + 0.145}]
        set ys {}
        set p_gates {}
        set n_gates {}
        set places {}
        set previous_length 0
        foreach row $rows {
            if {[lindex $row 0] eq "g"} {
                lassign $row kind lp ln track
                set length [expr {max($lp, $ln)}]
                set y [expr {$y + 0.085 + $gap_space + $length / 2.0}]
                lappend p_gates [list $y $lp]
                lappend n_gates [list $y $ln]
                lappend places $y
                set y [expr {$y + $length / 2.0 + $gap_space + 0.085}]
            } else {
                lappend ys $y
                lappend places $y
            }
        }
        set px0 [expr {$logic_p_right - $pw}]
        strip pdiff $pfet $px0 $logic_p_right $ys $p_gates [expr {$px0 - 0.13}] 20.15
        strip ndiff nfet [lindex $logic_n 0] [lindex $logic_n 1] $ys $n_gates 20.15 22.15
        set index 0
        foreach row $rows y $places {
            set track [lindex $row end]
            if {$track ne "-"} { set track [set $track] }
            dict set at $name,$index $y
            incr index
            if {[lindex $row 0] eq "g"} {
                pcon $track $y
                continue
            }
            lassign $row kind pnet nnet
            switch $pnet {
                VDDE {
                    if {$px0 > 18.1} { hli 18.1 $px0 $y }
                    mcon 18.25 $y
                    lappend vdde_rows $y
                }
                VDD {
                    if {$name eq "header"} {
                        rail_tap 17.705 $y
                    } else {
                        hli 17.58 $px0 $y
                    }
                }
            }
            if {$nnet eq "VSS"} {
                hli 22.02 22.63 $y
            } elseif {$nnet eq $pnet} {
                hli 19.6 21.6 $y
                mcon $track $y
            } else {
                hli [expr {$track - 0.09}] 21.6 $y
                mcon $track $y
            }
        }
    }
    rect m1 [lindex $vdde_bar 0] [expr {[tcl::mathfunc::min {*}$vdde_rows] - 0.2}] [lindex $vdde_bar 1] [expr {[tcl::mathfunc::max {*}$vdde_rows] + 0.2}]

    # TRACKS
    # {track from to}: each row is island,index as in the lists above
    set jog [expr {$y0 + 13.615}]
    foreach {track from to} [list \
        t1 input,4 chain_a,1 \
        t2 chain_a,4 nor_a,3 \
        t3 chain_a,0 chain_a,3 \
        t3 nor_a,0 nor_a,4 \
        t1 header,1 enable,0 \
        t3 chain_b,0 chain_b,3 \
        t2 chain_b,4 nor_b,3 \
        t3 nor_b,0 nor_b,4 \
    ] {
        set a [dict get $at $from]
        set b [dict get $at $to]
        vm1 [set $track] [expr {min($a, $b) - 0.145}] [expr {max($a, $b) + 0.145}]
    }
    # N1 leaves the input inverters on T2 and feeds chain B and NOR B from T1
    vm1 $t2 [expr {[dict get $at input,0] - 0.145}] [expr {$jog + 0.145}]
    hm1 [expr {$t1 - 0.145}] [expr {$t2 + 0.145}] $jog
    vm1 $t1 [expr {$jog - 0.145}] [expr {[dict get $at nor_b,1] + 0.145}]

    # A, B, SW, SWB, IN AND EN
    foreach y [list $a_y $b_y] { via1 $t3 $y }
    foreach y [list [dict get $at header,0] [dict get $at header,4]] {
        via1 $t3 $y
        hm2 14.08 $t3 $y
    }
    set y [dict get $at input,1]
    via1 $t3 $y
    hm2 $t3 $width $y
    port_label $input m2 [expr {$width - 0.4}] [expr {$y - 0.18}] $width [expr {$y + 0.18}] \
        [expr {$cell < 4 ? 20 + $cell : 24 + $cell - 4}]
    set y [dict get $at enable,1]
    via1 $t3 $y
    via2 $t3 $y

    # SUPPLY TAPS AND STRAPS
    # The pair's substrate tap reaches VSS on met2 under the rails
    set y [expr {$y0 + 0.6}]
    mcon 2.5 $y
    via1 2.5 $y
    hm2 2.5 12.2 $y
    rail_tap 12.2 $y
    foreach y [list [expr {$y0 + 3.0}] [expr {$y0 + 16.0}]] { rail_tap 17.705 $y }
    foreach y [list [expr {$y0 + 3.0}] $yc [expr {$y0 + 17.0}]] { rail_tap 22.5 $y }
    set y [expr {$y0 + 0.5}]
    rect m4 10.75 [expr {$y - 0.25}] 18.05 [expr {$y + 0.25}]
    via3 11.15 $y
    via3 17.75 $y
    set y [expr {$y0 + 20.5}]
    rect m4 11.85 [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    via3 12.15 $y
    via3 22.75 $y
}

# PORTS
# Rails at the row's bottom end, in the schematic's order after the inputs
set index 39
foreach name {IOUT VSWH VSWL VCD EN VDD VSS} {
    foreach {rail x0 x1} $rails {
        if {$rail eq $name} { break }
    }
    port_label $name m3 $x0 0 $x1 1.0 $index
    incr index
}

select top cell
writeall force switch_row
gds write switch_row
