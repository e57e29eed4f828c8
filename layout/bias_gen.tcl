set block bias_gen

# Track order in a channel: VG first, beside the supplies, and the VC driver's FY and FH last.
# Keep VFP two tracks from FH: a femtofarad from MF's gate to its drain acts on FY several times
# over through MF's gain.
set track_first {VG VSS VDD}
set track_last {VFP VCR VC FH FY}
source ../../layout/bias_rows.tcl

load $block
box 0 0 0 0

# PMOS MIRROR ARRAY
# Every mirror device is a stack of three W 1 L 20 pfet_01v8 on one vertical diffusion strip:
# drain contact at the bottom, the two inner nodes uncontacted, source at the top on the VDD rail.
# The three gates join on a poly spine at the strip's right, contacted below the drain.
# Common centroid in one dimension: the strips are mirrored about the input stack I at the
# centre, so every leg's centroid is the centre. Each strip spans the whole array height, so
# rows above and below would add nothing; one dummy at each end makes the ring.
# N-tap columns split the row into five groups of nine: the inner nodes lie 20 um from the strip
# ends, farther than LU.3's 15 um from any tap along the strip.
#   I input MI   A MLA (VG, 8)   B MLB (VG high range, 24)   C MVA (VCR, 4)   D MVB (VCR high range, 4)
#   P MVCP (VCP diode, 2)   - dummy, every terminal on VDD
set half {B A B C B D A B B P B A B C B D B A B B B}
set strips [concat - [lreverse $half] I $half -]
set strip_nets {I {A BUS} A {LA BUS} B {LB BUS} C {VCR BUS} D {VB BUS} P {VCP VCP}}
set strip_pitch 1.85
set tap_after {-1 8 17 26 35 44}
set strip_height 61.6
set gate_spans {{0.5 20.5} {20.8 40.8} {41.1 61.1}}
set array_low 8.0
set array_tracks {BUS VCP A LA LB VCR VB}

set x 1.0
set strip_x {}
set tap_x {}
foreach strip $strips index [lsearch -all $strips *] {
    if {[lsearch $tap_after [expr {$index - 1}]] >= 0} {
        lappend tap_x $x
        set x [expr {$x + 1.0}]
    }
    lappend strip_x $x
    set x [expr {$x + $strip_pitch}]
}
lappend tap_x $x
set array_right [expr {$x + 1.0}]

set y0 $array_low
set top [expr {$y0 + $strip_height}]
foreach strip $strips sx $strip_x {
    rect pdiff $sx $y0 [expr {$sx + 1.0}] $top
    foreach span $gate_spans {
        lassign $span a b
        rect poly [expr {$sx - 0.13}] [expr {$y0 + $a}] [expr {$sx + 1.48}] [expr {$y0 + $b}]
    }
    rect poly [expr {$sx + 1.15}] [expr {$y0 - 0.75}] [expr {$sx + 1.48}] [expr {$y0 + 61.1}]
    rect pc [expr {$sx + 1.23}] [expr {$y0 - 0.62}] [expr {$sx + 1.40}] [expr {$y0 - 0.45}]
    rect li [expr {$sx + 1.23}] [expr {$y0 - 0.70}] [expr {$sx + 1.40}] [expr {$y0 - 0.37}]
    rect mcon [expr {$sx + 1.23}] [expr {$y0 - 0.62}] [expr {$sx + 1.40}] [expr {$y0 - 0.45}]
    rect m1 [expr {$sx + 1.155}] [expr {$y0 - 0.68}] [expr {$sx + 1.475}] [expr {$y0 - 0.39}]
    set contacts [list 0.13 [expr {$strip_height - 0.37}]]
    if {$strip eq "-"} { lappend contacts 20.565 40.865 }
    foreach cy $contacts {
        set h [expr {$cy == 20.565 || $cy == 40.865 ? 0.17 : 0.24}]
        rect pdiffc [expr {$sx + 0.14}] [expr {$y0 + $cy}] [expr {$sx + 0.86}] [expr {$y0 + $cy + $h}]
        rect li [expr {$sx + 0.06}] [expr {$y0 + $cy}] [expr {$sx + 0.94}] [expr {$y0 + $cy + $h}]
        rect mcon [expr {$sx + 0.14}] [expr {$y0 + $cy}] [expr {$sx + 0.86}] [expr {$y0 + $cy + $h}]
        rect m1 [expr {$sx + 0.08}] [expr {$y0 + $cy - 0.06}] [expr {$sx + 0.92}] [expr {$y0 + $cy + $h + 0.06}]
    }
    if {$strip eq "-"} {
        # dummy: drain, inner nodes, source and gate on one met1 column to the VDD rail
        rect m1 [expr {$sx + 0.08}] [expr {$y0 - 0.68}] [expr {$sx + 0.92}] [expr {$top + 0.4}]
        rect m1 [expr {$sx + 0.08}] [expr {$y0 - 0.68}] [expr {$sx + 1.475}] [expr {$y0 - 0.39}]
        continue
    }
    lassign [dict get $strip_nets $strip] drain gate
    set dy [track_y [expr {$y0 - 0.9}] [lsearch $array_tracks $drain]]
    set gy [track_y [expr {$y0 - 0.9}] [lsearch $array_tracks $gate]]
    rect m1 [expr {$sx + 0.34}] [expr {$dy - 0.16}] [expr {$sx + 0.66}] [expr {$y0 + 0.3}]
    rect m1 [expr {$sx + 1.155}] [expr {$gy - 0.16}] [expr {$sx + 1.475}] [expr {$y0 - 0.5}]
    foreach {vx vy net} [list [expr {$sx + 0.5}] $dy $drain [expr {$sx + 1.315}] $gy $gate] {
        via1 $vx $vy
        via2 $vx $vy
        lappend tracks [list $net $vy $vx]
    }
}
foreach tx $tap_x {
    rect nsd $tx $y0 [expr {$tx + 0.41}] $top
    rect nsc [expr {$tx + 0.12}] [expr {$y0 + 0.2}] [expr {$tx + 0.29}] [expr {$top - 0.2}]
    rect li [expr {$tx + 0.12}] [expr {$y0 + 0.12}] [expr {$tx + 0.29}] [expr {$top - 0.12}]
    rect mcon [expr {$tx + 0.12}] [expr {$y0 + 0.2}] [expr {$tx + 0.29}] [expr {$top - 0.2}]
    rect m1 [expr {$tx + 0.05}] [expr {$y0 + 0.14}] [expr {$tx + 0.36}] [expr {$top + 0.4}]
}
# VDD rail over the sources and tap columns
rect m1 [lindex $tap_x 0] [expr {$top - 0.43}] [expr {[lindex $tap_x end] + 0.41}] [expr {$top + 0.4}]
lappend links [list VDD [expr {$top}] [lindex $tap_x end]]
rect nwell [expr {[lindex $tap_x 0] - 1.0}] [expr {$y0 - 1.0}] [expr {[lindex $tap_x end] + 1.41}] [expr {$top + 1.0}]
set array_top [expr {$top + 1.0}]
set next [expr {[track_y [expr {$y0 - 0.9}] [llength $array_tracks]] - 0.6}]

# OTHER DEVICES
# Cascodes, range switches and the VC driver in the rows under the array, the legs' range
# switches under the cascodes they steer. MCC holds VC under them all. MCI, which holds IN to
# VDD, the VCG feed and MPL sit beside the array.
set p1 {
    {MIC pfet_01v8_lvt 1 1 1 IN VCP A}
    {MCA pfet_01v8_lvt 8 1 8 VG VCP LA}
    {MCB pfet_01v8_lvt 24 1 24 GB VCP LB}
    {MPF pfet_01v8 6 4 3 VC PD VDD}
    {MPD pfet_01v8 2 4 1 PD PD VDD}
    {MPB0 pfet_01v8 2 4 1 IBIAS PD VDD}
    {MPB1 pfet_01v8 2 4 1 IBIAS PD VDD}
    {MPB2 pfet_01v8 2 4 1 IBIAS PD VDD}
    {MPB3 pfet_01v8 2 4 1 IBIAS PD VDD}
    {MRP pfet_01v8_hvt 1 0.15 1 RANGE_B RANGE VDD}
    {MENP pfet_01v8_hvt 0.42 0.15 1 ENB EN VDD}
    {MPDU pfet_01v8_hvt 0.42 0.5 1 PD EN VDD}
    {MR pfet_01v8_lvt 3.2 0.5 1 VFP VFP VCR}
    {MF2 pfet_01v8_lvt 5 0.5 2 FH VFP VC}
    {MF pfet_01v8_lvt 5 0.5 2 FY VFP VC}
}
set n1 {
    {MCG nfet_01v8_lvt 8 0.5 2 IN VCG IREF}
    {MBD nfet_01v8 1 4 1 VCG VCG VSS}
    {MGN nfet_01v8 1 0.5 1 GB RANGE VG}
    {MGD nfet_01v8 1 0.5 1 GB RANGE_B VSS}
    {MVN nfet_01v8 1 0.5 1 VB RANGE VCR}
    {MVD nfet_01v8 1 0.5 1 VB RANGE_B VSS}
    {MD nfet_01v8 1.8 20 1 VCR VCR VSS}
    {MNS nfet_01v8 0.9 20 1 VCP VCR VSS}
    {MRN nfet_01v8 0.5 0.15 1 RANGE_B RANGE VSS}
    {MENN nfet_01v8 0.42 0.15 1 ENB EN VSS}
    {MPG nfet_01v8 0.42 0.5 1 VG ENB VSS}
    {MPC nfet_01v8 0.42 0.5 1 VC ENB VSS}
    {MRC nfet_01v8 0.42 1 1 IREF ENB VSS}
}
set n2 {
    {MBS0 nfet_01v8 4 11 1 BM0 VG VSS}
    {MBC0 nfet_01v8 4 1 1 PD VCR BM0}
    {MBS1 nfet_01v8 4 11 1 BM1 VG VSS}
    {MBC1 nfet_01v8 4 1 1 PD VCR BM1}
    {MRS nfet_01v8 0.45 20 1 VFP VCR VSS}
    {MFA0 nfet_01v8 2.5 20 1 FY VCR VSS}
    {MFA1 nfet_01v8 2.5 20 1 FY VCR VSS}
    {MFY nfet_01v8 0.42 0.5 1 FY ENB VSS}
    {MFW nfet_01v8 1 0.15 1 FH RANGE FY}
    {MFN nfet_01v8_lvt 2 0.5 1 VC FY VSS}
}
# Beside the array, in a column of rows of their own; MPL as two halves of four fingers
set column {
    {{MCI pfet_01v8_lvt 20 20 1 VDD IN VDD}}
    {{MBP1 pfet_01v8_lvt 0.42 20 1 CG1 BUS VDD}}
    {{MBP2 pfet_01v8_lvt 0.42 20 1 VCG BUS CG1}}
    {{MPLA pfet_01v8 8 4 4 VC PD VDD}}
    {{MPLB pfet_01v8 8 4 4 VC PD VDD}}
}
# MCC, W 360 L 10 in 18 fingers of W 20, as two devices of nine fingers. A finger's middle
# lies 10 um from the tap strips, inside LU.2's 15 um.
set cap {}
foreach part {A B} { lappend cap [list MCC$part nfet_01v8_lvt 180 10 9 VSS VC VSS] }

set beside [expr {$top - 1.5}]
foreach part $column {
    set beside [row p $part [expr {$array_right + 3.0}] [expr {$beside - 0.6}]]
}
set next [row p $p1 1.0 $next]
set next [row n $n1 1.0 [expr {$next - 0.6}]]
antenna_diode MENN DEN
set next [row n $n2 1.0 [expr {$next - 0.6}]]
foreach part $cap {
    set next [row n [list $part] 1.0 [expr {$next - 0.6}]]
}
set low [expr {$next - 0.6}]

# RISERS AND PORTS
# VG, VC, IBIAS, BUS and IN leave on the top edge toward the array and bias_helper, IREF,
# RANGE, EN, VDD and VSS on the bottom edge. BUS and IN sit at the right edge, where
# bias_helper abuts.
set order {FY FH VSS VFP VDD IREF RANGE EN VG VC IBIAS A LA LB GB VCR VB VCP CG1 VCG RANGE_B ENB PD BUS IN}
set ports [dict create IREF {bottom 1} RANGE {bottom 2} VG {top 3} VC {top 4} IBIAS {top 5} BUS {top 6} IN {top 7} EN {bottom 8} VDD {bottom 9} VSS {bottom 10}]
set content_right 0
foreach track $tracks { set content_right [expr {max($content_right, [lindex $track 2])}] }
foreach link $links { set content_right [expr {max($content_right, [lindex $link 2])}] }
set riser_x [expr {$content_right + 2.0}]
set high [expr {$array_top + 0.5}]
risers $order $riser_x $ports $low $high
label_ports $order $riser_x $ports $low $high

cellname delete ${block}_scratch
save $block
writeall force
gds write $block
