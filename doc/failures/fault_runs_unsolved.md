# Two planted faults gave no figure

## Symptom
In the whole `.ci/run` on commit 47eb229 two planted faults were not caught, because their rows
gave no value in some runs:
- iref_clamp_missing: the standby deck's operating points failed at fast (spice3 gmin stepping,
  source stepping and the transient op all failed), so standby_iref_pin had no value there. At tt
  the pin read -154 mV against ±50.
- dump_cascode_bypassed: at slow, low range the cellnode deck's operating points fell back to
  ngspice's transient op, which left the cell under test off, and the deck stopped with no figure.

Both faults were caught in the whole run on commit 1980a33, before the enable pin.

## Cause
- Without its clamp the IREF pin is held only by the 40 nA reference and junction leakage. The op's
  search from zero took the pin far below VSS at fast and never came back.
- The old patch moved the dump switch's drain from DD to DUMP and left DD, the dump cascode's source
  and body, on that one device: a floating node that the op could not place.

## Fix
- The standby deck nodesets the IREF pin at VSS, where the clamp holds it. With the clamp the figures
  did not move (1.3723 nA and -0.41 mV at fast, low range, 0.6405 nA at tt). Without it every run
  gives a figure: -117 mV at fast and -154 mV at tt.
- The patch now takes the dump cascode's gate to DUMP in place of VCD. The cascode then conducts as
  a closed switch and no node floats. cell_node_step read 4.8 to 11.5 mV against its 2 mV in all six
  runs (`signoff sim signoff/stovik.toml cellnode --corner slow,tt,fast --samples 0` on a patched
  copy).

Figures from copies of the fault runs' standby decks at fast and tt and from the signoff sim above,
extracted array, schematic blocks.
