set block bias_helper

# Tracks in a channel by name
set track_first {}
set track_last {}
source ../../layout/bias_rows.tcl

load $block
box 0 0 0 0

# RISERS FIRST
# bias_helper abuts bias_gen's right edge: IN and BUS rise at its left edge, beside bias_gen's
# IN and BUS, and leave on the top edge; EN, VDD and VSS on the bottom edge.
set order {IN BUS EN VDD VSS HB U2 U4 NB ENB}
set ports [dict create IN {top 1} BUS {top 2} EN {bottom 3} VDD {bottom 4} VSS {bottom 5}]
set riser_x 0.6
set x0 [expr {$riser_x + 0.7 * [llength $order] + 3.0}]

# DEVICES
# The 20 um devices two to a row, so the block stays narrow
set prows {
    {{MHP1 pfet_01v8_lvt 0.42 20 1 H1 BUS VDD} {MHP2 pfet_01v8_lvt 0.42 20 1 HB BUS H1}
     {MENP pfet_01v8_hvt 0.42 0.15 1 ENB EN VDD} {MBU pfet_01v8_hvt 0.42 0.5 1 BUS EN VDD}}
    {{MPU1 pfet_01v8 0.42 20 1 U1 ENB VDD} {MPU2 pfet_01v8 0.42 20 1 U2 ENB U1}}
    {{MPU3 pfet_01v8 0.42 20 1 U3 ENB U2} {MPU4 pfet_01v8 0.42 20 1 U4 ENB U3}}
    {{MPU5 pfet_01v8 0.42 20 1 U5 ENB U4} {MPU6 pfet_01v8 0.42 20 1 NB ENB U5}}
}
set n1 {
    {MHD nfet_01v8 1 4 1 HB HB VSS}
    {MSK nfet_01v8 2 4 1 BUS HB VSS}
    {MDET nfet_01v8 4 1 1 NB HB VSS}
    {MSTB nfet_01v8 1 1 1 BUS NB VSS}
    {MPRE nfet_01v8 0.42 4 1 IN NB VSS}
    {MENN nfet_01v8 0.42 0.15 1 ENB EN VSS}
    {MNB nfet_01v8 0.42 0.5 1 NB ENB VSS}
    {MINL nfet_01v8 0.42 0.5 1 IN ENB VSS}
}
set top 0.0
set next [expr {$top + 0.6}]
foreach part $prows {
    set next [row p $part $x0 [expr {$next - 0.6}]]
}
# n-wells of the rows above stay 4.5 um from the deep n-well below (nwell.7)
set next [row n $n1 $x0 [expr {$next - 0.6}]]
antenna_diode MENN DEN

# FOLLOWER
# MF in an isolated p-well: deep n-well under the row, an n-well ring over its edge (0.4 um out,
# 1.1 um in) tied to VDD, and the row's p-taps on BUS, MF's body and source.
set next [row n {{MF nfet_01v8_lvt 40 0.5 4 VDD IN BUS}} [expr {$x0 + 2.5}] [expr {$next - 4.0}] BUS 2.4]
lassign $row_taps tx1 ty1 tx2 ty2
set dn [list [expr {$tx1 - 1.6}] [expr {$ty1 - 1.6}] [expr {$tx2 + 1.6}] [expr {$ty2 + 1.6}]]
lassign $dn d1 d2 d3 d4
rect dnwell $d1 $d2 $d3 $d4
rect nwell [expr {$d1 - 0.4}] [expr {$d2 - 0.4}] [expr {$d3 + 0.4}] [expr {$d2 + 1.1}]
rect nwell [expr {$d1 - 0.4}] [expr {$d4 - 1.1}] [expr {$d3 + 0.4}] [expr {$d4 + 0.4}]
rect nwell [expr {$d1 - 0.4}] [expr {$d2 - 0.4}] [expr {$d1 + 1.1}] [expr {$d4 + 0.4}]
rect nwell [expr {$d3 - 1.1}] [expr {$d2 - 0.4}] [expr {$d3 + 0.4}] [expr {$d4 + 0.4}]
tap_strip p VDD [expr {$d1 + 0.3}] [expr {$d3 - 0.3}] [expr {$d4 - 0.6}]
set low [expr {$next - 0.6}]

# RISERS AND PORTS
set high [expr {$top + 0.5}]
risers $order $riser_x $ports $low $high
label_ports $order $riser_x $ports $low $high

cellname delete ${block}_scratch
save $block
writeall force
gds write $block
