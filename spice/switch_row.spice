.subckt switch_row VS0 VS1 VS2 VS3 VS4 VS5 VS6 VS7 VS8 VS9 VS10 VS11 VS12 VS13 VS14 VS15 VS16 VS17 VS18
+ B0 B1 B2 B3 U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 IOUT VSWH VSWL VCD EN VDD VSS

* BINARY CELLS
* The dump node of every pair is VDD
xdrv0 B0 sw0 swb0 VSWH VSWL EN VDD VSS driver weight=1
xpair0 VS0 sw0 swb0 IOUT VDD VCD VSS steer_pair weight=1
xdrv1 B1 sw1 swb1 VSWH VSWL EN VDD VSS driver weight=2
xpair1 VS1 sw1 swb1 IOUT VDD VCD VSS steer_pair weight=2
xdrv2 B2 sw2 swb2 VSWH VSWL EN VDD VSS driver weight=4
xpair2 VS2 sw2 swb2 IOUT VDD VCD VSS steer_pair weight=4
xdrv3 B3 sw3 swb3 VSWH VSWL EN VDD VSS driver weight=8
xpair3 VS3 sw3 swb3 IOUT VDD VCD VSS steer_pair weight=8

* UNARY CELLS
xdrv4 U0 sw4 swb4 VSWH VSWL EN VDD VSS driver weight=16
xpair4 VS4 sw4 swb4 IOUT VDD VCD VSS steer_pair weight=16
xdrv5 U1 sw5 swb5 VSWH VSWL EN VDD VSS driver weight=16
xpair5 VS5 sw5 swb5 IOUT VDD VCD VSS steer_pair weight=16
xdrv6 U2 sw6 swb6 VSWH VSWL EN VDD VSS driver weight=16
xpair6 VS6 sw6 swb6 IOUT VDD VCD VSS steer_pair weight=16
xdrv7 U3 sw7 swb7 VSWH VSWL EN VDD VSS driver weight=16
xpair7 VS7 sw7 swb7 IOUT VDD VCD VSS steer_pair weight=16
xdrv8 U4 sw8 swb8 VSWH VSWL EN VDD VSS driver weight=16
xpair8 VS8 sw8 swb8 IOUT VDD VCD VSS steer_pair weight=16
xdrv9 U5 sw9 swb9 VSWH VSWL EN VDD VSS driver weight=16
xpair9 VS9 sw9 swb9 IOUT VDD VCD VSS steer_pair weight=16
xdrv10 U6 sw10 swb10 VSWH VSWL EN VDD VSS driver weight=16
xpair10 VS10 sw10 swb10 IOUT VDD VCD VSS steer_pair weight=16
xdrv11 U7 sw11 swb11 VSWH VSWL EN VDD VSS driver weight=16
xpair11 VS11 sw11 swb11 IOUT VDD VCD VSS steer_pair weight=16
xdrv12 U8 sw12 swb12 VSWH VSWL EN VDD VSS driver weight=16
xpair12 VS12 sw12 swb12 IOUT VDD VCD VSS steer_pair weight=16
xdrv13 U9 sw13 swb13 VSWH VSWL EN VDD VSS driver weight=16
xpair13 VS13 sw13 swb13 IOUT VDD VCD VSS steer_pair weight=16
xdrv14 U10 sw14 swb14 VSWH VSWL EN VDD VSS driver weight=16
xpair14 VS14 sw14 swb14 IOUT VDD VCD VSS steer_pair weight=16
xdrv15 U11 sw15 swb15 VSWH VSWL EN VDD VSS driver weight=16
xpair15 VS15 sw15 swb15 IOUT VDD VCD VSS steer_pair weight=16
xdrv16 U12 sw16 swb16 VSWH VSWL EN VDD VSS driver weight=16
xpair16 VS16 sw16 swb16 IOUT VDD VCD VSS steer_pair weight=16
xdrv17 U13 sw17 swb17 VSWH VSWL EN VDD VSS driver weight=16
xpair17 VS17 sw17 swb17 IOUT VDD VCD VSS steer_pair weight=16
xdrv18 U14 sw18 swb18 VSWH VSWL EN VDD VSS driver weight=16
xpair18 VS18 sw18 swb18 IOUT VDD VCD VSS steer_pair weight=16

.ends switch_row
