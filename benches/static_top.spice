.include supply.spice

* CODE
* Every cell input is held at VCODE; a static input draws no current, so no source resistance is needed.
VCODE code 0 {vdd}
xcore iout iref range en code code code code code code code code code code code code code code code code code code code vdd 0 stovik_core

* OUTPUT
VOUT iout 0 {vout}
