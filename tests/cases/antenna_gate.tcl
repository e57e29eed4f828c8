# One nfet W 0.42 L 0.15 whose gate runs out on met1 of length $wire um, no diode
drc off
snap internal
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
load antenna_gate
rect ndiff 0 0 1.2 0.42
rect poly 0.525 -0.13 0.675 1.0
rect ndiffc 0.1 0.125 0.27 0.295
rect ndiffc 0.93 0.125 1.1 0.295
rect poly 0.45 0.7 0.75 1.0
rect pc 0.515 0.765 0.685 0.935
rect li 0.47 0.72 0.73 0.98
rect mcon 0.515 0.765 0.685 0.935
rect m1 0.45 0.7 [expr {0.75 + $wire}] 1.0
save antenna_gate
quit -noprompt
