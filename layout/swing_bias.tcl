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

drc off
snap internal
load swing_bias
box 0 0 0 0

# PLAN
# Bottom up: the decoupling array (MC, MCF, MCV) under a met3 VSS plate with the MIM
# capacitors CM above it, a channel of horizontal met2 tracks, one per net, then a row of
# the other devices whose terminals drop by met1 risers onto their tracks. Ports are met3
# stubs from the top edge down to their tracks; met5 stays free.
set width 247.0

# MOS DECOUPLING
# Fingers 50 um wide in two rows, gates contacted by poly bars above and below each row.
# Groups of at most 4 fingers (26.5 um) between P-tap columns keep every N-diffusion within
# 15 um of a tap (LU.2). Sources and drains sit on VSS through met2 straps and the plate.
set cap_h 50.0
set sdw 0.5
set row_y {1.5 53.9}
set rows {
    {{VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 2} {NF 5 2}}
    {{VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 4} {VSWH 6 2} {VCD 10 2}}
}
set array_x0 5.0
set strap_x {VSWH 0.5 NF 239.5 VCD 243.0}
set strap_w 2.0

proc tap_column {tap tapc x y0 y1} {
    rect $tap $x $y0 [expr {$x + 0.6}] $y1
    rect $tapc [expr {$x + 0.215}] [expr {$y0 + 0.13}] [expr {$x + 0.385}] [expr {$y1 - 0.13}]
    rect li [expr {$x + 0.215}] [expr {$y0 + 0.05}] [expr {$x + 0.385}] [expr {$y1 - 0.05}]
    rect mcon [expr {$x + 0.215}] [expr {$y0 + 0.13}] [expr {$x + 0.385}] [expr {$y1 - 0.13}]
    rect m1 [expr {$x + 0.12}] [expr {$y0 + 0.07}] [expr {$x + 0.48}] [expr {$y1 - 0.07}]
}

# one poly bar with its contacts and met1 over a run of gates
proc gate_bar {x0 x1 y} {
    rect poly $x0 $y $x1 [expr {$y + 0.6}]
    rect pc [expr {$x0 + 0.2}] [expr {$y + 0.215}] [expr {$x1 - 0.2}] [expr {$y + 0.385}]
    rect li [expr {$x0 + 0.12}] [expr {$y + 0.215}] [expr {$x1 - 0.12}] [expr {$y + 0.385}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y + 0.215}] [expr {$x1 - 0.2}] [expr {$y + 0.385}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y + 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.5}]
}

# via stack from a met1 bar end to a met3 strap
proc drop_to_m3 {x0 x1 y0 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.07}] [expr {$x1 - 0.1}] [expr {$y1 - 0.07}]
    rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.03}] [expr {$x1 - 0.1}] [expr {$y1 - 0.03}]
}

# via2 from the straps to the plate only beside the MIM capacitors (capm.8)
# CM fills the plate: 7 columns, and rows 46.5 um tall that stop 0.5 um short of the plate's
# edges and of the VSWH islands' holes between the rows. capm.6 bounds only shapes wider than
# 40 um both ways.
set mim_x0 11.3
set mim_cols 7
set mim_w 30.0
set mim_h 46.5
set mim_rows {3.3 55.6}
set mim_pitch 32.0
set plate_vias [list [expr {$array_x0 + 0.7}] [expr {$mim_x0 - 0.3}]]
for {set c 0} {$c < $mim_cols - 1} {incr c} {
    set gx [expr {$mim_x0 + $c * $mim_pitch + $mim_w}]
    lappend plate_vias [expr {$gx + 0.3}] [expr {$gx + 1.7}]
}
lappend plate_vias [expr {$mim_x0 + ($mim_cols - 1) * $mim_pitch + $mim_w + 0.3}] $width

set array_x1 0
foreach row $rows y0 $row_y {
    set y1 [expr {$y0 + $cap_h}]
    set x [expr {$array_x0 + 1.0}]
    set sd_x {}
    set bars {}
    tap_column psd psc $x $y0 $y1
    lappend sd_x [expr {$x + 0.1}]
    foreach group $row {
        lassign $group gate l nf
        set gx0 [expr {$x + 0.9}]
        set gx1 [expr {$gx0 + $nf * $l + ($nf + 1) * $sdw}]
        rect ndiff $gx0 $y0 $gx1 $y1
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$gx0 + $i * ($l + $sdw)}]
            rect ndiffc [expr {$xs + 0.165}] [expr {$y0 + 0.13}] [expr {$xs + 0.335}] [expr {$y1 - 0.13}]
            rect li [expr {$xs + 0.165}] [expr {$y0 + 0.05}] [expr {$xs + 0.335}] [expr {$y1 - 0.05}]
            rect mcon [expr {$xs + 0.165}] [expr {$y0 + 0.13}] [expr {$xs + 0.335}] [expr {$y1 - 0.13}]
            rect m1 [expr {$xs + 0.09}] [expr {$y0 + 0.07}] [expr {$xs + 0.41}] [expr {$y1 - 0.07}]
            lappend sd_x [expr {$xs + 0.05}]
            if {$i == $nf} { break }
            set px [expr {$xs + $sdw}]
            rect nfet $px $y0 [expr {$px + $l}] $y1
            rect poly $px [expr {$y0 - 0.3}] [expr {$px + $l}] $y0
            rect poly $px $y1 [expr {$px + $l}] [expr {$y1 + 0.3}]
        }
        lappend bars $gate [expr {$gx0 + $sdw}] [expr {$gx1 - $sdw}]
        set x [expr {$gx1 + 0.3}]
        tap_column psd psc $x $y0 $y1
        lappend sd_x [expr {$x + 0.1}]
    }
    set array_x1 [expr {max($array_x1, $x + 0.6)}]

    # gate bars: runs of one net joined, each run carried to its strap
    set runs {}
    foreach {gate bx0 bx1} $bars {
        if {[llength $runs] && [lindex $runs end-2] eq $gate} {
            lset runs end $bx1
        } else {
            lappend runs $gate $bx0 $bx1
        }
    }
    foreach {gate bx0 bx1} $runs {
        set sx [dict get $strap_x $gate]
        foreach by [list [expr {$y0 - 0.9}] [expr {$y1 + 0.3}]] {
            gate_bar $bx0 $bx1 $by
            if {$sx < $bx0} {
                rect m1 [expr {$sx + 0.2}] [expr {$by + 0.1}] [expr {$bx0 + 0.2}] [expr {$by + 0.5}]
            } else {
                rect m1 [expr {$bx1 - 0.2}] [expr {$by + 0.1}] [expr {$sx + 1.8}] [expr {$by + 0.5}]
            }
            drop_to_m3 [expr {$sx + 0.2}] [expr {$sx + 1.8}] [expr {$by + 0.1}] [expr {$by + 0.5}]
        }
    }

    # VSS straps on met2 across the row, each down to every source, drain and tap strip
    foreach sy {8.0 24.5 41.0} {
        set ly [expr {$y0 + $sy}]
        rect m2 [expr {$array_x0 + 0.5}] $ly [expr {$array_x1 - 0.2}] [expr {$ly + 1.2}]
        foreach sx $sd_x {
            rect via1 [expr {$sx + 0.07}] [expr {$ly + 0.1}] [expr {$sx + 0.33}] [expr {$ly + 1.1}]
        }
        foreach {vx0 vx1} $plate_vias {
            set vx1 [expr {min($vx1, $x + 0.2)}]
            # Skip gaps past the row's end, where Magic would paint a reversed box under a MIM (capm.8)
            if {$vx1 < $vx0 + 0.5} { continue }
            rect via2 $vx0 [expr {$ly + 0.2}] $vx1 [expr {$ly + 1.0}]
        }
    }
}

# VSS PLATE AND MIM CAPACITORS
# CM: 14 MIM capacitors of 30 x 46.5 um between the VSS plate (met3) and a VSWH sheet (met4).
# The sheet also feeds the MC gate bars through via stacks: a capacitance-only extraction shows
# no series resistance, and 8 ohm between the port and MC lifted the droop from 2.3 to 6.6 mV.
# Port to MC gates, by hand:
#   strap, met4 8 um wide over met3 2 um wide, port to the sheet      0.17 ohm
#   met4 sheet, 237 x 105 um, 0.047 ohm/sq, half its length           0.05 ohm
#   via stacks, 7 on each middle pair of bars, 3 strips on the edges  0.1 ohm
#   gate bars between stacks, 30 um of met1 0.4 um wide, fed at both
#     ends, 4 bars in parallel                                       0.2 ohm
#   poly fingers, 50 x 6 um at 48 ohm/sq, fed at both ends, 64        0.52 ohm
#   sum                                                               1.04 ohm
# Port to MC sources and drains: straps and plate 0.1 ohm, the VSS stub 8 um wide 0.22 ohm.
set array_top [expr {[lindex $row_y 1] + $cap_h + 0.9}]
set plate_x0 [expr {$array_x0 + 0.3}]
set plate_x1 [expr {$array_x1 + 0.2}]
set plate_y0 2.9
set plate_y1 [expr {$array_top - 2.3}]
rect m3 $plate_x0 $plate_y0 $plate_x1 $plate_y1
foreach r $mim_rows {
    for {set c 0} {$c < $mim_cols} {incr c} {
        set mx [expr {$mim_x0 + $c * $mim_pitch}]
        rect mimcap $mx $r [expr {$mx + $mim_w}] [expr {$r + $mim_h}]
        rect mimcc [expr {$mx + 0.5}] [expr {$r + 0.5}] [expr {$mx + $mim_w - 0.5}] [expr {$r + $mim_h - 0.5}]
    }
}
set sx [dict get $strap_x VSWH]
rect m4 $sx 0.2 $plate_x1 [expr {$array_top + 0.3}]

# VSWH down to the gate bars. Edge bars: a met3 strip along the bar, 1.2 um from the plate.
# Middle bars (row 1 top, row 2 bottom): met3 islands in holes of the plate.
set vss_port_x 100.0
set vss_port_w 8.0
set edge_bars [list [expr {[lindex $row_y 0] - 0.9}] [expr {[lindex $row_y 1] + $cap_h + 0.3}]]
foreach by $edge_bars {
    set pieces [list [expr {$sx + 0.2}] [expr {$vss_port_x - 1.3}] [expr {$vss_port_x + $vss_port_w + 1.3}] 213.7]
    if {$by < 1.0} { set pieces [list [expr {$sx + 0.2}] 213.7] }
    foreach {x0 x1} $pieces {
        rect m2 $x0 [expr {$by + 0.05}] $x1 [expr {$by + 0.55}]
        rect via1 [expr {$x0 + 0.1}] [expr {$by + 0.17}] [expr {$x1 - 0.1}] [expr {$by + 0.43}]
        rect via2 [expr {$x0 + 0.1}] [expr {$by + 0.16}] [expr {$x1 - 0.1}] [expr {$by + 0.44}]
        rect m3 $x0 [expr {$by - 0.4}] $x1 [expr {$by + 1.0}]
        rect via3 [expr {$x0 + 0.1}] [expr {$by - 0.2}] [expr {$x1 - 0.1}] [expr {$by + 0.8}]
    }
}
set mid_low [expr {[lindex $row_y 0] + $cap_h + 0.3}]
foreach ix {12.0 42.0 72.0 132.0 162.0 192.0 212.0} {
    box values [um [expr {$ix - 2.8}]] [um [expr {$mid_low - 1.5}]] [um [expr {$ix + 2.8}]] [um [expr {$mid_low + 3.3}]]
    erase m3
    rect m2 [expr {$ix - 1.5}] [expr {$mid_low + 0.05}] [expr {$ix + 1.5}] [expr {$mid_low + 1.75}]
    foreach vy [list [expr {$mid_low + 0.17}] [expr {$mid_low + 1.37}]] {
        rect via1 [expr {$ix - 1.3}] $vy [expr {$ix + 1.3}] [expr {$vy + 0.26}]
    }
    rect via2 [expr {$ix - 1.3}] [expr {$mid_low + 0.4}] [expr {$ix + 1.3}] [expr {$mid_low + 1.4}]
    rect m3 [expr {$ix - 1.5}] [expr {$mid_low - 0.2}] [expr {$ix + 1.5}] [expr {$mid_low + 2.0}]
    rect via3 [expr {$ix - 1.3}] [expr {$mid_low + 0.2}] [expr {$ix + 1.3}] [expr {$mid_low + 1.6}]
}

# CHANNEL
set tracks {VSWH NF VCD VSS IBIAS PB NA NX NR NC VDDF ENB EN VDD}
set track_y0 [expr {$array_top + 2.5}]
set track_pitch 0.8
foreach net $tracks {
    set ty [expr {$track_y0 + [lsearch $tracks $net] * $track_pitch}]
    dict set track_at $net $ty
    rect m2 0.3 $ty [expr {$width - 1.3}] [expr {$ty + 0.4}]
}
proc track {net} {
    global track_at
    return [dict get $track_at $net]
}

# met1 riser from y_top down onto its net's track
proc riser {x ytop net} {
    set ty [track $net]
    rect m1 $x $ty [expr {$x + 0.32}] $ytop
    rect via1 [expr {$x + 0.03}] [expr {$ty + 0.07}] [expr {$x + 0.29}] [expr {$ty + 0.33}]
}

# met3 from the strap or port down onto its net's track
proc m3_drop {x0 x1 net} {
    set ty [track $net]
    rect via2 [expr {$x0 + 0.2}] [expr {$ty + 0.06}] [expr {$x1 - 0.2}] [expr {$ty + 0.34}]
}

set row_y0 [expr {$track_y0 + [llength $tracks] * $track_pitch + 1.0}]

# DEVICE
# nf fingers of width w; strip i of sources and drains on net i of nets, gate contacted at
# the left end of a poly bar above the fingers. Returns the right edge of the diffusion.
proc mos {chan sd sdc x0 y0 w l nf nets gate {sdw 0.5} {endcap 0.2}} {
    set x1 [expr {$x0 + $nf * $l + ($nf + 1) * $sdw}]
    set y1 [expr {$y0 + $w}]
    rect $sd $x0 $y0 $x1 $y1
    set inset [expr {min(0.13, ($w - 0.17) / 2)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * ($l + $sdw)}]
        set cx [expr {$xs + ($sdw - 0.17) / 2}]
        rect $sdc $cx [expr {$y0 + $inset}] [expr {$cx + 0.17}] [expr {$y1 - $inset}]
        rect li $cx [expr {$y0 - 0.2}] [expr {$cx + 0.17}] [expr {$y1 - $inset + 0.08}]
        rect mcon $cx [expr {$y0 + $inset}] [expr {$cx + 0.17}] [expr {$y1 - $inset}]
        riser [expr {$xs + $sdw / 2 - 0.16}] [expr {$y1 - $inset + 0.06}] [lindex $nets $i]
        if {$i == $nf} { break }
        set px [expr {$xs + $sdw}]
        rect $chan $px $y0 [expr {$px + $l}] $y1
        rect poly $px [expr {$y0 - $endcap}] [expr {$px + $l}] $y0
        rect poly $px $y1 [expr {$px + $l}] [expr {$y1 + 0.3}]
    }
    set by [expr {$y1 + 0.3}]
    rect poly [expr {$x0 - 1.2}] $by [expr {$x1 - $sdw}] [expr {$by + 0.6}]
    rect pc [expr {$x0 - 1.025}] [expr {$by + 0.215}] [expr {$x0 - 0.855}] [expr {$by + 0.385}]
    rect li [expr {$x0 - 1.105}] [expr {$by + 0.15}] [expr {$x0 - 0.775}] [expr {$by + 0.45}]
    rect mcon [expr {$x0 - 1.025}] [expr {$by + 0.215}] [expr {$x0 - 0.855}] [expr {$by + 0.385}]
    riser [expr {$x0 - 1.1}] [expr {$by + 0.45}] $gate
    return $x1
}

# tap column with its riser
proc tap {tap tapc x y0 h net} {
    rect $tap $x $y0 [expr {$x + 0.6}] [expr {$y0 + $h}]
    rect $tapc [expr {$x + 0.215}] [expr {$y0 + 0.13}] [expr {$x + 0.385}] [expr {$y0 + $h - 0.13}]
    rect li [expr {$x + 0.215}] [expr {$y0 + 0.05}] [expr {$x + 0.385}] [expr {$y0 + $h - 0.05}]
    rect mcon [expr {$x + 0.215}] [expr {$y0 + 0.13}] [expr {$x + 0.385}] [expr {$y0 + $h - 0.13}]
    riser [expr {$x + 0.14}] [expr {$y0 + $h - 0.07}] $net
    return [expr {$x + 0.6}]
}

# ROW OF DEVICES
# Each entry: channel type, width per finger, length, fingers, nets of the strips, gate.
# Mirror devices keep the schematic's W=1 fingers so that their ratios hold; MBF is split in
# two halves so that a P-tap sits within 15 um of every finger.
set dy [expr {$row_y0 + 0.6}]
set x [expr {$array_x0 - 1.0}]
proc place {args} {
    global x dy
    set x1 [mos {*}[lrange $args 0 2] [expr {$x + 1.8}] $dy {*}[lrange $args 3 end]]
    set x [expr {$x1 + 0.6}]
}
proc ptap_here {} {
    global x dy
    set x [expr {[tap psd psc [expr {$x + 0.4}] [expr {$dy - 0.3}] 2.0 VSS] + 0.2}]
}
proc alternate {nf a b} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend nets [expr {$i % 2 ? $b : $a}] }
    return $nets
}

ptap_here
place nfet ndiff ndiffc 1 2 8 [alternate 8 VSS VSWH] IBIAS               ;# MBF
ptap_here
place nfet ndiff ndiffc 1 2 8 [alternate 8 VSS VSWH] IBIAS               ;# MBF
ptap_here
place nfet ndiff ndiffc 1 2 4 [alternate 4 VSS IBIAS] IBIAS              ;# MB0
place nfet ndiff ndiffc 1 2 2 [alternate 2 VSS PB] IBIAS                 ;# MB1
ptap_here
place nfet ndiff ndiffc 1 2 4 [alternate 4 VSS NA] IBIAS                 ;# MBS
ptap_here
place nfet ndiff ndiffc 1 2 8 [alternate 8 VSS NC] IBIAS                 ;# MBC
ptap_here
place nfetlvt ndiff ndiffc 7 0.5 1 {VSS NX} NX                           ;# MX
place nfet ndiff ndiffc 0.42 0.5 1 {VSS VSWH} ENB                        ;# MDH
place nfet ndiff ndiffc 0.42 0.5 1 {VSS NF} ENB                          ;# MDF
place nfet ndiff ndiffc 0.42 0.5 1 {VSS VCD} ENB                         ;# MDC
set gx [expr {$x + 1.8 - 1.1}]
place nfet ndiff ndiffc 0.42 0.15 1 {VSS ENB} EN                         ;# MENN
# DEN: antenna diode on EN, 0.66 x 0.66 um of N+ in the substrate, joined to MENN's gate riser at
# li and met1. EN reaches no diffusion here, and its met2 track across the block gave the three
# EN gates a ratio of 527 against the kit's 400.
set gy [expr {$dy + 0.42 + 0.3}]
set dd 0.66
set dx0 [expr {$gx + 0.16 - $dd / 2}]
set dy0 [expr {$gy + 0.9}]
rect ndiode $dx0 $dy0 [expr {$dx0 + $dd}] [expr {$dy0 + $dd}]
set cx [expr {$gx + 0.075}]
set cy [expr {$dy0 + ($dd - 0.17) / 2}]
rect ndiodec $cx $cy [expr {$cx + 0.17}] [expr {$cy + 0.17}]
rect li [expr {$gx - 0.005}] [expr {$gy + 0.15}] [expr {$gx + 0.325}] [expr {$cy + 0.25}]
rect mcon $cx $cy [expr {$cx + 0.17}] [expr {$cy + 0.17}]
rect m1 $gx [expr {$gy + 0.45}] [expr {$gx + 0.32}] [expr {$cy + 0.23}]
ptap_here
place nfetlvt ndiff ndiffc 0.42 0.3 4 [alternate 4 NA NR] NR             ;# MR
# Thick-oxide native MY: 1 um clear of the thin-oxide diffusion on each side
set x [expr {$x + 1.0}]
place nnfet mvndiff mvndiffc 1 0.9 1 {NA VDDF} NX 0.6 0.4                ;# MY
set x [expr {$x + 1.0}]
ptap_here

# ISOLATED P-WELLS
# One deep n-well holds three p-wells (NR, VSWH, NC) split by n-well bars; the n-well ring
# overlaps the deep n-well 0.5 um outside and 1.5 um inside (nwell.5a asks 0.4 and 1.03),
# and its tap on the top side goes to VDD.
set well_x0 [expr {$x + 2.0}]
set well_y0 [expr {$row_y0 - 0.4}]
set pocket_h 13.2
set pockets {}
set px [expr {$well_x0 + 2.0}]
foreach {body pw} {NR 5.6 VSWH 8.6 NC 22.4} {
    lappend pockets $body $px $pw
    set px [expr {$px + $pw + 1.5}]
}
set well_x1 [expr {$px - 1.5 + 2.0}]
set well_y1 [expr {$well_y0 + $pocket_h + 4.0}]
rect dnwell [expr {$well_x0 + 0.5}] [expr {$well_y0 + 0.5}] [expr {$well_x1 - 0.5}] [expr {$well_y1 - 0.5}]
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
foreach {body px pw} $pockets {
    box values [um $px] [um [expr {$well_y0 + 2.0}]] [um [expr {$px + $pw}]] [um [expr {$well_y0 + 2.0 + $pocket_h}]]
    erase nwell
}
set ring_y [expr {$well_y1 - 1.55}]
rect nsd [expr {$well_x0 + 0.6}] $ring_y [expr {$well_x1 - 0.6}] [expr {$ring_y + 0.6}]
rect nsc [expr {$well_x0 + 0.8}] [expr {$ring_y + 0.215}] [expr {$well_x1 - 0.8}] [expr {$ring_y + 0.385}]
rect li [expr {$well_x0 + 0.72}] [expr {$ring_y + 0.215}] [expr {$well_x1 - 0.72}] [expr {$ring_y + 0.385}]
rect mcon [expr {$well_x0 + 0.8}] [expr {$ring_y + 0.215}] [expr {$well_x1 - 0.8}] [expr {$ring_y + 0.385}]

set inner_y [expr {$well_y0 + 2.0}]
set dy [expr {$inner_y + 0.9}]
foreach {body px pw} $pockets {
    tap psd psc [expr {$px + 0.5}] [expr {$inner_y + 0.5}] 2.0 $body
    set x [expr {$px + 1.0}]
    switch $body {
        NR { place nfetlvt ndiff ndiffc 5 0.5 1 {NR NF} NF }                            ;# MFR
        VSWH { place nfetlvt ndiff ndiffc 10 0.5 4 [alternate 4 VSWH VDDF] NF }         ;# MF
        NC {
            place nfetlvt ndiff ndiffc 10 0.5 1 {NC VDDF} NF                            ;# MFC
            place nfetlvt ndiff ndiffc 2 0.3 16 [alternate 16 NC VCD] VCD               ;# MCR
            tap psd psc [expr {$px + 20.4}] [expr {$inner_y + 0.5}] 2.0 NC
        }
    }
}
set x [expr {$well_x1 + 4.2}]

# PMOS
# One n-well on VDD, its tap row on top
set pw_x0 $x
set dy [expr {$row_y0 + 0.8}]
set x [expr {$x - 1.0}]
place pfet pdiff pdiffc 5 0.5 1 {VDD PB} PB                              ;# MP0
place pfet pdiff pdiffc 5 0.5 1 {VDD NX} PB                              ;# MP1
place pfet pdiff pdiffc 5 0.5 1 {VDD NF} PB                              ;# MP2
place pfet pdiff pdiffc 10 0.5 1 {VDD VCD} PB                            ;# MP3
place pfethvt pdiff pdiffc 0.42 0.15 1 {VDD ENB} EN                      ;# MENP
place pfethvt pdiff pdiffc 5 0.5 4 [alternate 4 VDD VDDF] ENB            ;# MHF
place pfethvt pdiff pdiffc 0.42 0.5 1 {VDD PB} EN                        ;# MPU
set pw_x1 [expr {$x + 0.3}]
set pw_y1 $well_y1
rect nwell $pw_x0 $row_y0 $pw_x1 $pw_y1
rect nsd [expr {$pw_x0 + 0.6}] $ring_y [expr {$pw_x1 - 0.6}] [expr {$ring_y + 0.6}]
rect nsc [expr {$pw_x0 + 0.8}] [expr {$ring_y + 0.215}] [expr {$pw_x1 - 0.8}] [expr {$ring_y + 0.385}]
rect li [expr {$pw_x0 + 0.72}] [expr {$ring_y + 0.215}] [expr {$pw_x1 - 0.72}] [expr {$ring_y + 0.385}]
rect mcon [expr {$pw_x0 + 0.8}] [expr {$ring_y + 0.215}] [expr {$pw_x1 - 0.8}] [expr {$ring_y + 0.385}]

# VDD rail over both taps, down to its track past the PMOS
rect m1 [expr {$well_x0 + 0.7}] [expr {$ring_y + 0.1}] [expr {$pw_x1 + 1.5}] [expr {$ring_y + 0.5}]
riser [expr {$pw_x1 + 1.0}] [expr {$ring_y + 0.5}] VDD
set top [expr {$well_y1 + 0.5}]

# LOW RAIL LINK
# RS: 1 um of met1 resistor, 2 um wide, from the VSWL port down to the VSS track
set rs_x [expr {$pw_x1 + 4.0}]
set rs_y [expr {$row_y0 + 3.0}]
rect m1 $rs_x $rs_y [expr {$rs_x + 2.0}] [expr {$rs_y + 2.0}]
rect rm1 $rs_x [expr {$rs_y - 1.0}] [expr {$rs_x + 2.0}] $rs_y
rect m1 $rs_x [track VSS] [expr {$rs_x + 2.0}] [expr {$rs_y - 1.0}]
rect via1 [expr {$rs_x + 0.2}] [expr {[track VSS] + 0.07}] [expr {$rs_x + 1.8}] [expr {[track VSS] + 0.33}]
rect via1 [expr {$rs_x + 0.2}] [expr {$rs_y + 0.4}] [expr {$rs_x + 1.8}] [expr {$rs_y + 1.6}]
rect m2 [expr {$rs_x - 0.1}] [expr {$rs_y + 0.2}] [expr {$rs_x + 2.1}] [expr {$rs_y + 1.8}]
rect via2 [expr {$rs_x + 0.2}] [expr {$rs_y + 0.4}] [expr {$rs_x + 1.8}] [expr {$rs_y + 1.6}]
rect m3 [expr {$rs_x - 0.1}] [expr {$rs_y + 0.2}] [expr {$rs_x + 2.1}] $top

# STRAPS AND PORTS
# VSWH, NF and VCD straps (met3) beside the plate, 1.2 um or more from it (capm.2b)
set bottom 0.5
foreach net {VSWH NF VCD} {
    set sx [dict get $strap_x $net]
    set sy1 [expr {$net eq "VSWH" ? $top : [track $net] + 0.5}]
    rect m3 $sx $bottom [expr {$sx + $strap_w}] $sy1
    m3_drop $sx [expr {$sx + $strap_w}] $net
}
# VSWH strap doubled on met4, 8 um wide above the sheet, joined to it
set sx [dict get $strap_x VSWH]
set vswh_port_w 8.0
rect m4 $sx $bottom [expr {$sx + $vswh_port_w}] $top
rect via3 [expr {$sx + 0.3}] [expr {$bottom + 0.3}] [expr {$sx + $strap_w - 0.3}] [expr {$top - 0.3}]
set port_x [dict create IBIAS 20.0 VCD 150.0 EN 175.0 VDD [expr {$pw_x1 - 4.0}] VSS $vss_port_x]
foreach net {IBIAS VCD EN VDD VSS} {
    set sx [dict get $port_x $net]
    set sw [expr {$net eq "VSS" ? $vss_port_w : 2.0}]
    set sy0 [expr {$net eq "VSS" ? 80.0 : [track $net]}]
    rect m3 $sx $sy0 [expr {$sx + $sw}] $top
    m3_drop $sx [expr {$sx + $sw}] $net
}
set index 1
foreach net {IBIAS VSWH VSWL VCD EN VDD VSS} {
    set layer m3
    switch $net {
        VSWH { set sx [dict get $strap_x VSWH]; set sw $vswh_port_w; set layer m4 }
        VSWL { set sx [expr {$rs_x - 0.1}]; set sw 2.2 }
        VSS { set sx [dict get $port_x VSS]; set sw $vss_port_w }
        default { set sx [dict get $port_x $net]; set sw 2.0 }
    }
    port_label $net $layer $sx [expr {$top - 2.0}] [expr {$sx + $sw}] $top $index
    incr index
}

select top cell
writeall force swing_bias
gds write swing_bias
