# Floorplan of stovik_core

The core was planned before the bias blocks were drawn, so that the benches carried the wiring that
the drawn core would have. The areas and wire loads below are those estimates, from the device sizes
of the schematics. Every block is now drawn and assembled: doc/core_layout.md gives the drawn areas
and the wire loads between blocks beside these estimates, and stovik_core.spice carries the drawn
loads.

```
  ┌────────────────────────────────────────────┬──────┐
  │                                            │ S    │
  │                                            │ W    │
  │             unit_array                     │ I    │  19 steer_pairs and their
  │             215 x 402 um                   │ T    │  drivers, one per VS track end,
  │             VS tracks run to the right     │ C    │  VSWH, VSWL, VCD and IOUT
  │             edge, VG and VC straps on      │ H    │  along the row
  │             both sides                     │      │
  │                                            │ R    │
  │                                            │ O    │
  │                                            │ W    │
  ├──────────────────────┬─────────────┬───────┴──────┤
  │ swing_bias           │ bias_gen,   │ VC and pin   │
  │ MOS decoupling       │ bias_helper │ capacitors   │
  └──────────────────────┴─────────────┴──────────────┘
   pins on the bottom edge: IREF, RANGE, EN, VDD, VSS; IOUT at the row's foot; cell inputs on the row's outer edge
```

## Areas

| block | basis | area (um2) |
|---|---|---|
| unit_array | drawn, 215 x 402 um | 86,510 |
| switch row | 19 pairs and drivers in a 24 um column along the 402 um edge, dump cascodes in deep n-well | 9,650 |
| swing_bias | VSWH decoupling, 300 fingers of W=10 L=6, with its followers | 19,800 |
| bias_gen and bias_helper | 129 W=1 L=20 PMOS units and about 13 dummies at 40 um2 each, cascodes, range switches, follower and sinks | 8,000 |
| VC decoupling | 30 pF of MOS capacitance at 8 fF/um2 with its well and taps | 4,500 |
| inner-node capacitance MCI | 2.6 pF to VDD, pfet_01v8_lvt W=20 L=20 | 450 |
| straps, shields and pins | a 5 um ring of VDD and VSS, the VG and VC runs with VSS shields | 6,000 |
| total | | 134,910 |

The total is 0.135 mm2, under the 0.15 mm2 budget and over the reference paper's 0.113 mm2. The
array and swing_bias's capacitor alone make 0.106 mm2. A MIM capacitor over swing_bias's MOS
capacitor would save about a fifth of it.

## Wire loads

Each run is taken as minimum-width metal with neighbours at 0.1 fF/um, or 0.2 fF/um between VSS
shields. The loads sit in spice/stovik_core.spice under its wire-load section.

| net | run | load |
|---|---|---|
| SW, SWB of each cell | driver to pair and the pair's gate strap, 30 um | 3 fF |
| VS of each cell | array edge to its pair, 20 um | 2 fF |
| VSWH | 402 um rail along the row with 19 taps, kept at the first cut's 200 fF | 200 fF |
| VCD | 402 um rail along the row | 100 fF |
| IOUT | 402 um wide track along the row and its run to the pin | 300 fF |
| VG, VC | bias_gen to the array's straps, 100 um shielded | 20 fF each |
| BUS | across the PMOS legs | 10 fF |
| IREF | pin to bias_gen | 10 fF |
| IN | inside bias_gen and bias_helper | 10 fF |
| EN | pin along the switch row to the 19 drivers and the bias blocks, 450 um | 45 fF |

VSWL is joined to VSS by a metal link inside swing_bias and carries no load of its own.
