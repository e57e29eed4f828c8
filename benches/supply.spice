* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
* The reference draws 40 nA out of IREF; VIREF reads the pin current.
VIREF iref irefpin 0
IREF irefpin 0 40n
RREF irefpin 0 50G
CREF irefpin 0 1p
* EN sits at VDD behind 2 kOhm, as the code inputs do.
VEN enpin 0 {vdd}
REN enpin en 2k
