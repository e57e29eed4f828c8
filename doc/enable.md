# Enable

EN is an input on the VDD domain. EN high runs the DAC. EN low is standby: the bias, the rails and
their followers are off, VG and VC sit at VSS so the array sinks nothing, SW and SWB are held low,
and the IREF pin is held at VSS. The register and decoder run from VDDD and keep their code, so a
code loaded while EN is low appears once the bias is back.

## Circuit

A pfet_01v8 at L = 0.15 that is off leaks about 21 nA at ff, 70 C, 1.98 V (W = 0.84), where an
hvt one of W = 20, L = 0.5 leaks 5 pA and an nfet_01v8 of minimum size 6 pA. So every static gate
on VDD either runs from a supply behind a long pfet_01v8_hvt header or has an hvt PMOS, and the
drains of the native and lvt followers are cut, since they conduct at VGS = 0. Each block makes its
own ENB with a local inverter (an hvt PMOS and a minimum NMOS), so EN itself is the only new wire.

| block | device | job while EN is low |
|---|---|---|
| driver | MENP, MENN | local EN inverter |
| driver | MEH (hvt, W = 4, L = 0.5) | header: the input buffer, delay chains and NOR gates run from VDDE behind it |
| driver | MSO, MSBO | SW and SWB to VSS, since VDDE and VSWH both collapse |
| swing_bias | MENP, MENN | local EN inverter |
| swing_bias | MHF (hvt, W = 20, L = 0.5) | cuts the drains of the native MY and the lvt followers MF and MFC (VDDF) |
| swing_bias | MPU | PB to VDD, so MP0 to MP3 sit at VSG = 0 |
| swing_bias | MDH, MDF, MDC | VSWH, NF and VCD to VSS |
| bias_gen | MENP, MENN | local EN inverter |
| bias_gen | MPDU | PD to VDD, so the IBIAS and VC follower mirrors sit at VSG = 0 |
| bias_gen | MPG, MPC | VG and VC to VSS |
| bias_gen | MRP | the RANGE inverter's PMOS, now hvt |
| bias_gen | DEN | antenna diode on EN (pw2nd, 0.45 x 0.45 um); reverse-biased at VDD while EN is high, at 0 V while it is low |
| bias_helper | MENP, MENN | local EN inverter |
| bias_helper | MFE | cuts the native follower's drain (FD) |
| bias_helper | MBU | BUS to VDD, so every PMOS leg sits at VSG = 0 |
| bias_helper | MRC | IREF to VSS |
| bias_helper | MS1 to MS5 | the start sink, with its gates on EN in place of VDD |
| bias_helper | DEN | antenna diode on EN, as in bias_gen |

MRC is needed because the reference keeps drawing its 40 nA while the input mirror is off. Without
it the bench reference drives the pin to -1900 V (a real one would stop near VSS with its own loop
wound up), and the wake from that state ended at 42.9 uA, four times full scale, at slow, low range.
With MRC the current comes from VSS through MRC and the pin starts the wake where it starts a
power-up. In operation MRC leaks under 2 pA from the pin.

EN high releases the pull-ups and pull-downs and turns on the headers and the sink, so the bias
starts as it does at power-up: the sink pulls BUS down, the input mirror carries the reference
current, and the helper loop takes over. The wake is a little faster than start-up because the
supply is already up.

## Benches

| bench | circuit | what it prints |
|---|---|---|
| standby | stovik_core with EN low behind 2 kOhm, codes 255 and 0, IOUT held at 1.2 V; two operating points | standby_na, the worse code's current from VDD, with each block's share; iout_leak_lsb; iref_pin_mv; op_fallback |
| wake | stovik_core at code 255 from the standby operating point, EN rising at 10 us with a 1 ns edge behind 2 kOhm, IOUT held at 0.9 V; one transient of 410 us | settle_us from the EN edge against the EN-high operating point; overshoot_lsb, the peak over full scale; op_fallback |

benches/standby.sh runs the standby deck on a copy of stovik_core with bias_gen, bias_helper,
swing_bias and the drivers each on a supply port of its own. The copy is made by sed from
spice/stovik_core.spice, and the script fails if any block other than the steering pairs (the dump
path) is left on VDD. Both decks raise ngspice's op iterations and shunt every node by 1 POhm,
because with EN low many nodes are held only by leakage and the default op falls back to a
transient one at the fast corner (about 3 pA of shunt current in all).

In the whole run on commit 9f97f4f the 4 standby runs took 2.7 CPU-minutes and the 6 wake runs
7.0, one thread each. A wake run also sits inside each of the 4 fits (modelfit at three corners and
the model bench), and the planted fault adds 4 standby runs.

## Results

From the whole run on commit 9f97f4f (`.ci/run` on a clean clone). unit_array is its extraction;
the other blocks are schematics with junction areas, with the floorplan's wire loads in
stovik_core.

Standby, the worse of codes 255 and 0 (rows: 10 nA, 0.1 LSB):

| corner | range | from VDD | bias_gen | bias_helper | swing_bias | 19 drivers | dump path | IOUT at 1.2 V |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.640 nA | 0.082 nA | 0.014 nA | 0.018 nA | 0.503 nA | 0.023 nA | 0.0010 LSB |
| tt | 1 | 0.643 nA | 0.084 nA | 0.014 nA | 0.018 nA | 0.503 nA | 0.023 nA | 0.0003 LSB |
| fast | 0 | 1.372 nA | 0.136 nA | 0.052 nA | 0.037 nA | 0.964 nA | 0.183 nA | 0.0079 LSB |
| fast | 1 | 1.396 nA | 0.160 nA | 0.052 nA | 0.037 nA | 0.964 nA | 0.183 nA | 0.0020 LSB |

The IREF pin sits at -0.41 to -0.43 mV with EN low. The kit's junction models carry almost no
leakage from the n-wells and the deep n-well to the substrate, so these figures leave the wells
out.

Wake at code 255, from the EN edge (row: 300 us):

| corner | range | full scale within 0.5 LSB | overshoot |
|---|---|---|---|
| slow | 0 | 78.1 us | 1237 LSB |
| slow | 1 | 59.8 us | 1874 LSB |
| tt | 0 | 76.7 us | 2112 LSB |
| tt | 1 | 61.6 us | 3372 LSB |
| fast | 0 | 81.9 us | 3277 LSB |
| fast | 1 | 65.7 us | 4070 LSB |

The wake is faster and peaks higher than on commit 2c20842 (127 us and 2877 LSB at worst), the
enable pin's circuits before they were merged with the VC driver.

The overshoot is the bias coming up with every cell on, the same as at power-up, where the startup
bench prints it too. A controller keeps the output at zero through both by holding RST_N low or code
0 until the wake time has passed. The wake deck run once with its code inputs on VSS (fast, high
range, commit 2c20842, outside CI) kept IOUT within 46 nA (0.29 LSB) of zero, beside a 0.06 fC spike
at the EN edge.
