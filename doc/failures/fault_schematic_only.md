# Planted faults stopped reaching the simulated circuit

## Symptom
Once bias_gen and switch_row were simulated as their extractions, four planted faults still
patched only a schematic source (xschem/bias_gen.py, xschem/steer_pair.sch). The three bias_gen
faults left the circuit of every bench in signoff/stovik.toml unchanged, and all four left the
leaf's layout unlike its schematic.

## Cause
A [[cell]] with a `layout` key is simulated from its extraction in every bench. A patch to the
schematic then changes only the LVS reference and the benches that take the block alone.

## Fix
Each patch now draws the same bug in the layout script as well, and the faults that built only
netlists rebuild the layout.

| fault | layout change | extract | row, run | figure | limit |
|---|---|---|---|---|---|
| range_dump_gate | MGD and MVD gates on RANGE | bias_gen matches | fullscale_nominal, tt, range 1 | -99.998% | ±5% |
| vg_legs_short | 8 of 24 MLB strips become dummies on VDD | bias_gen matches | modelfit_fullscale_high, tt | -24.99% | ±5% |
| iref_clamp_missing | MRC left out of its row | bias_gen matches | standby_iref_pin, tt, range 0 | -154 mV | ±50 mV |
| dump_cascode_bypassed | MCD gate contact joins the VDD bar on met1 | switch_row matches | cell_node_step, tt, range 0 | 8.23 mV | 2 mV |

An exact 16 in place of 24 strips would break the array's mirror. The layout keeps every strip and
ties a third of the MLB strips, four on each side of the input, to VDD as dummies, which is the
schematic's 16 units with 8 more dummies. Both patched layouts of vg_legs_short and
dump_cascode_bypassed pass their leaf's DRC.
