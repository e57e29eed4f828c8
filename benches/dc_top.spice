.include supply.spice

* CODE
* Each cell input is held as the logic's bridges hold it, behind 2 kOhm; the deck alters the sources.
VU0 cu0 0 0
RU0 cu0 u0 2k
VU1 cu1 0 0
RU1 cu1 u1 2k
VU2 cu2 0 0
RU2 cu2 u2 2k
VU3 cu3 0 0
RU3 cu3 u3 2k
VU4 cu4 0 0
RU4 cu4 u4 2k
VU5 cu5 0 0
RU5 cu5 u5 2k
VU6 cu6 0 0
RU6 cu6 u6 2k
VU7 cu7 0 0
RU7 cu7 u7 2k
VU8 cu8 0 0
RU8 cu8 u8 2k
VU9 cu9 0 0
RU9 cu9 u9 2k
VU10 cu10 0 0
RU10 cu10 u10 2k
VU11 cu11 0 0
RU11 cu11 u11 2k
VU12 cu12 0 0
RU12 cu12 u12 2k
VU13 cu13 0 0
RU13 cu13 u13 2k
VU14 cu14 0 0
RU14 cu14 u14 2k
VB0 cb0 0 0
RB0 cb0 b0 2k
VB1 cb1 0 0
RB1 cb1 b1 2k
VB2 cb2 0 0
RB2 cb2 b2 2k
VB3 cb3 0 0
RB3 cb3 b3 2k

* CORE
xcore iout iref range en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 vdd 0 stovik_core

* LOAD
* The specification's sensor: 0.9 V through 5 kOhm, 2 pF at the pin.
VLOAD sensor 0 0.9
RLOAD sensor iout 5k
CLOAD iout 0 2p
