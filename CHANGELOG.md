# Changelog

## Unreleased

### Layout
- The switch row (19 drivers and pairs, the dump cascodes in isolated p-wells in deep n-well),
  swing_bias (MOS decoupling under a MIM capacitor, followers in isolated p-wells), bias_gen (its
  PMOS legs as a common-centroid row with dummies) and bias_helper are drawn by Magic scripts of
  their own. Each has a configuration of kind analog with DRC, LVS and one row on the block alone,
  and the switch row, bias_gen and swing_bias each a planted layout fault.
- layout/stovik_core.tcl assembles the core from the leaves' outlines and ports: the VS runs on met5
  over the array's mesh, VG and VC between VSS shields, the channels under the array and along the
  bottom edge, the supply risers, and every pin at the edge. signoff/stovik_core.toml checks its DRC
  and LVS and full scale on its whole extraction. Its area, 190,332 um2, stands open against the
  budget of 150,000.
- signoff/stovik.toml simulates every leaf's extraction. stovik_core.spice takes the switch row as
  one block, and its wire loads between blocks come from the assembled core's extraction.
- Kit diodes on EN in swing_bias, bias_gen and bias_helper; `make antenna` fails on any antenna
  error that Magic's check finds in the assembled core.

### Circuits
- swing_bias: CM fills the VSS plate with 14 MIM capacitors of 30 x 46.5 um (about 39.5 pF against
  18.2), so the VSWH droop with the drawn switch row reads 2.99 mV at worst, with no area added.
- bias_gen: the reference enters a common gate MCG on a diode voltage VCG referred to VSS, so the
  IREF pin sits at 0.22 to 0.28 V and stays still when VDD moves. The helper loop integrates on an
  inner node IN held by 2.6 pF of MOS capacitance to VDD, a port between bias_gen and bias_helper.
- bias_helper: an nfet_01v8_lvt follower with its body on the bus, a sink set from the bus that
  follows neither VDD nor RANGE, and a start path from VDD that presets the bus and IN low until the
  legs conduct.
- A 10 mV supply step now moves full scale by 0.19 LSB at its peak at worst (5 to 10 LSB before), and
  the 100 mV step by 1.85 LSB (55 to 113 before). The loop keeps 68 degrees or more from 0 to 3 pF on
  the pin.
- EN, an input on the VDD domain, through driver, swing_bias, bias_gen, bias_helper, stovik_core
  (port order IOUT IREF RANGE EN U0 to U14 B0 to B3 VDD VSS) and stovik_top. EN low turns the bias,
  rails and followers off behind hvt headers and cut drains, pulls VG, VC, VSWH, VCD, SW, SWB and the
  IREF pin to VSS, and leaves the logic alone. The RANGE inverter's PMOS is hvt.
- bias_gen: VC is driven by a flipped voltage follower (MF, its current held by MFA, and the shunt
  MFN) in place of the 0.64 uA source follower. VG's kick 100 ns after a full-scale edge falls from
  0.055 to 0.040 LSB at slow, high range. The driver takes 0.92 uA at the low range and about 3.6 uA
  at the high range.
- swing_bias: an antenna diode DEN of 0.66 x 0.66 um on EN beside MENN, in the layout and the
  schematic. Magic's antenna check finds no antenna error in the block (18 on EN before).

### Verification
- The vcloop bench: the VC driver's loop gain by Tian's method with the array and MCC on VC, with a
  row of 60 degrees at every corner and both ranges. The bias bench reads VC's capacitance at 30 MHz,
  above that loop.
- The rejection bench: a 10 mV supply step inward with 1 us edges and a 1 mV sine from .ac, with a
  row of 1 LSB on the peak.
- The stability bench takes the reference's capacitance as a parameter, with rows at none and at 3 pF.
- The start-up, RANGE-change, supply-step, rejection and wake benches use Gear integration, which
  removes the trapezoidal rule's point-to-point ringing near their final values.
- The row wake_tail_step (stovik.tailstep) reads the largest step between neighbouring points of the
  wake deck's output over its last 100 us, at most 0.05 LSB.
- The standby bench (current from VDD with each block's share, IOUT leakage, the IREF pin) and the
  wake bench (full scale within 0.5 LSB after EN rises, with its overshoot), with rows of our own.
- The startup bench prints its overshoot over full scale.
- A planted fault, iref_clamp_missing, caught by the standby IREF row.
- stovik_model follows EN with a wake time that modelfit takes from the wake deck; the logic bench
  loads a code while EN is low and checks that it appears after the wake time.
- The rangestep deck factors with Sparse: KLU's noise on the inverted RANGE gate kept one run at
  slow past signoff's 30 minutes. The standby deck nodesets the IREF pin at VSS, and the planted
  fault dump_cascode_bypassed takes the cascode's gate to DUMP, so that both faults give figures.
- The function ramp takes reltol 1e-3, which the 0.5 LSB of its row allows, and mismatch samples of
  fullscale and cellnode take only the points that their rows read.
- doc/model.md states the slow tail of a full-scale step that the model leaves out, at most
  0.018 LSB.
- The planted faults range_dump_gate, vg_legs_short, iref_clamp_missing and dump_cascode_bypassed
  patch the drawn layout (layout/bias_gen.tcl, layout/switch_row.tcl) as well as the schematic, so
  they reach the extraction that the benches simulate and the leaf's LVS still matches. The two
  that patched only netlists now rebuild the layout too.
- The swingbias deck factors with KLU and stops after its two full-scale edges; the supply-current
  averages over alternating codes that followed them fed no row.
- The planted fault range_dump_gate is caught by bias_gen's ratio row in signoff/bias_gen.toml.
- `.ci/run` runs the tests and the other configurations beside stovik's planted faults, once
  stovik's spec rows are done.

### Documents
- The datasheet's standby rows give Run E's figures on the drawn core, and the IREF pin's range is
  stated for nominal devices, with margin asked of the reference for mismatch.

## 0.1.1 (2026-12-25)

### Circuits
- bias_gen: the VC follower keeps 10.24 uA at both ranges (MPL and MFS), so IOUT is within
  0.038 LSB 100 ns after a full-scale edge at the low range, where it was 0.31 LSB. Typical power
  at the low range rises from 32.4 to 45.3 uW against 50.

### Verification
- stovik.opcheck fails a transient whose log shows that d_cosim did not load the logic.
- The power bench declares its VC start figure as printed in uV.

## 0.1.0 (2026-12-24)

The first cut of Stovik, an 8-bit segmented current-steering sink DAC for SKY130, with its repairs
after review. Rows that still stand in signoff/pending are open in this version.

### Circuits
- unit_source, steer_pair with its dump cascode, driver, swing_bias, bias_gen and bias_helper as
  xschem schematics; unit_array typed out by spice/unit_array.py; stovik_core hand-written.
- stovik_top, the delivered cell: stovik_core and the routed logic on the pins D[7:0], CLK, RST_N,
  VDDD, VSSD, VDD, VSS, IOUT, IREF and RANGE, with symbols of stovik_top and stovik_core.
- spice/gates_to_spice.py, which types the logic's gate netlist out as the kit's standard cells.

### Logic and model
- stovik_logic: reset synchroniser, thermometer decoder and 19 cell flops, with its d_cosim wrapper,
  routed by the kit's stock OpenROAD flow (flow/).
- stovik_model, the timed real-number model, with its fitting bench and the agreement bench.
- `make montecarlo`, the model's linearity over 5000 mismatch samples at slow, 0 C, low range,
  outside CI.
- The self-checking logic bench around the model and the Icarus reset test.

### Layout
- unit_array drawn by a Magic Tcl script as a common centroid with a dummy ring: zero DRC errors and
  an LVS match, 86,510 um2.

### Verification
- Benches for every row of the specification and rows of our own in signoff/stovik.toml, the drawn
  array alone in signoff/unit_array.toml, planted faults in tests/faults.
- The top bench, which runs stovik_top with its logic as transistors.
- The noise bench (`make noise`), outside CI.
- Measurement code in stovik/ with its tests, and tests of the gate netlist typer and the datasheet
  tables.

### Documents
- doc/datasheet.md with its curves, made by doc/plots.py (`make plots`).
- Design review table, bias_gen notes, the crossings table and the design failure notes in doc/.
