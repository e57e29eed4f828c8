* SUPPLY, RANGE AND REFERENCE
VDD vdd 0 {vdd}
VRANGE range 0 {range*vdd}
* The reference draws 40 nA out of IREF; VIREF reads the pin current.
VIREF iref irefpin 0
IREF irefpin 0 40n
RREF irefpin 0 50G
CREF irefpin 0 1p

* CODE
* Every cell input is held at VCODE; a static input draws no current, so no source resistance is needed.
VCODE code 0 {vdd}
xcore iout iref range code code code code code code code code code code code code code code code code code code code vdd 0 stovik_core

* OUTPUT
VOUT iout 0 {vout}
