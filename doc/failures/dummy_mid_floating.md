# LVS kept the array's dummies

## Symptom
The first extraction of unit_array held 672 devices against 526 in the schematic, with 146 devices
on VSS alone and 73 more nets than the schematic.

## Cause
A dummy had its drain, both gates and its source on VSS, but MID, the uncontacted diffusion between
its two devices, was a net of its own. Neither device then had every terminal on one net, so LVS
could not drop them as shorted dummies.

## Fix
The dummy is its own cell: the unit plus a diffusion contact in the 0.3 um gap between the gates,
tied by li to the P-tap strip, and the met1 jumpers for drain and gates. Active units keep MID
uncontacted. `signoff extract signoff/unit_array.toml unit_array` then matched.
