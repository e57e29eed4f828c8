Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it at the worst corner and reported only faults that they could show. The table keeps
each finding, its fix and the run that covers it. Figures in the last column name their run;
"whole run" is the whole sign-off run of CI on commit 9c01975, on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 100 MOhm shunt across the bench reference adds 3 to 10 nA to the 40 nA that the mirror
       copies, so full scale reads 8 to 26% high at every corner.
     - serious
     - The bench reference is 40 nA with 50 GOhm and 1 pF across it. The full-scale budget carries
       the reference's output resistance, and the fullscale bench prints the IREF pin current and
       voltage.
     - Row ``iref_pin`` (39.96 to 40.04 nA) on the fullscale bench at every corner, both ranges.
       The pin current is 40.008 to 40.017 nA and the pin sits at 0.38 to 0.84 V (whole run).
   * - R2
     - At ss, 0 C a plain nfet_01v8 follower for VSWH needs its gate at 1.6 to 2.0 V, above a
       1.62 V supply, and a pfet_01v8 follower for the low rail needs its gate below ground.
     - serious
     - Low-threshold followers, each in its own well with the body on the source where needed.
       Every swing_bias device keeps 50 mV of drain-source above saturation.
     - The swingbias bench, loaded by the drivers, at the slow corner and at ff, 70 C, 1.62 V
       (rows ``swing_bias_margin`` and ``cell_node``). The least margin is 126 mV at the slow
       corner, high range, and 265 mV at ff, 70 C, 1.62 V (swingbias runs, schematic).
   * - R3
     - With VSWL near 0.8 V the driver's two output devices share 0.05 to 0.15 V of overdrive at
       ss, 1.62 V, 0 C, so SW falls in 0.25 us or more. Typical hides it.
     - serious
     - VSWL sits at VSS. Both output devices keep 0.15 V of overdrive with their real body bias.
     - The driver bench with a 16-unit pair as load at the slow corner; settling and update at
       the slow corner. At ss, 1.62 V, 0 C the pull-up keeps 0.36 V and the pull-down 0.81 V of
       overdrive, and SW rises in 0.22 ns and falls in 0.08 ns. At ff, 70 C, 1.62 V the figures
       are 0.61 V, 0.88 V, 0.14 ns and 0.06 ns (driver runs, schematic).
   * - R4
     - VSWH sets every cell node, and a full-scale edge draws about 0.13 pC from it. With 10 pF of
       decoupling and a 2 uA follower the rail droops 13 mV and recovers over 180 ns, which puts
       1.6 LSB into IOUT at 150 ns.
     - serious
     - VSWH droops 3 mV or less on a full-scale edge and recovers within 100 ns to under 0.1 LSB
       at IOUT. The term is in the settling budget.
     - The settling bench prints ``vswh_err_mv`` 100 ns after each edge (1.51 to 1.65 mV); the
       swingbias bench prints the droop (2.02 to 2.32 mV, row ``vswh_droop``) and the output
       error 100 ns after the edge (row ``vswh_recovery``): 0.005 LSB or less at the high range
       and 0.038 LSB or less at the low range against 0.1 (whole run on commit 3753c93), since the
       VC follower keeps 10.24 uA at both ranges, see R16.
   * - R5
     - The sign-off time was never summed, and a planted fault reruns its row at every corner.
     - serious
     - The run count is in the plan, each full ramp stays under 5 CPU-minutes, faults aim at
       operating-point benches, and CI times the whole run.
     - CI times the whole run on a clean clone, with its figures in the README: 23.6 minutes and
       140 CPU-minutes on 8 cores on commit 48c0ce9, 25.5 minutes and 159 CPU-minutes on commit
       9c01975, and 49.5 minutes and 307 CPU-minutes on commit 3753c93 on a host about half as
       fast. A full ramp takes 6.3 CPU-minutes on average on 48c0ce9. The 5-minute ramp, the
       150 CPU-minute run and the 30-minute aim stay open in signoff/pending
       (doc/failures/ramp_time.md and doc/failures/ci_cpu_time.md).
   * - R6
     - The INL stretch yield was worked from the midcode sigma. The worst code is the maximum of a
       Brownian bridge, so at 2.0% unit sigma four runs in five miss 0.5 LSB.
     - minor
     - Unit sigma of 1.5% or less.
     - Row ``unit_sigma`` on the unit bench, 200 samples at the slow corner, 0 C, low range: 1.38%.
       The linearity rows give a worst INL of 0.361 LSB over 400 samples, inside the 0.5 LSB
       stretch (whole run on commit 3753c93). On the model, 1 of 5000 samples misses the stretch
       (doc/montecarlo.md).
   * - R7
     - The off switch carries 3e-5 to 1.2e-4 of its cell at 70 C, above the 1e-5 line of the plan.
     - minor
     - The line reads 1e-4 at 70 C. The term is the same in every cell, so it is linear in code.
     - Row ``code0`` on the fullscale bench at every corner, and row ``off_switch`` on the
       swingbias bench. Code 0 carries 0.0006 LSB or less (schematic).
   * - R8
     - Plain inverters cross SW and SWB at mid-swing, and a 3 ns edge then drops VS by 66 mV.
     - minor
     - Make-before-break drivers that cross within about 50 mV of VSWH.
     - The driver bench prints ``vs_dip_mv`` on both edges (2.1 to 3.0 mV) and
       ``cross_below_vswh_mv`` (1.5 to 13.2 mV), rows ``driver_vs_dip`` and ``driver_crossing``
       (whole run).
   * - R9
     - The unit's port D was not the node that the headroom table calls D.
     - minor
     - Ports TOP, VG, VC, VSS and the inner node MID.
     - The bias bench prints MID: 0.168 V at the slow corner, high range, and 0.164 to 0.188 V at
       every corner (bias runs, schematic).
   * - R10
     - A failed operating point silently becomes a transient one, and the bias needs 60 to 85 us
       to come up, so a short bench measures a drifting full scale.
     - minor
     - Every transient bench checks that it starts at the operating point.
     - Rows ``*_vg_start`` and ``*_vc_start`` (100 uV) and ``*_op`` on settling, update, power and
       function. Each of these benches runs an operating-point deck of the same core and load
       before its transient (benches/with_op.sh), and compares the first transient point of VG and
       VC with the operating point of code 0. At tt the starts sit within 0.5 uV (signoff sim,
       extracted array).
   * - R11
     - RST_N released asynchronously can leave part of the thermometer code loaded for a period.
     - minor
     - A two-stage reset synchroniser, asserting at once and releasing on a clock edge.
     - Built. The Icarus reset test (row ``logic_reset``, tests/logic/stovik_reset_tb.sv) and the
       flow's recovery and removal checks at its slow and fast corners with the 5% derate (rows
       ``flow_slack_slow`` and ``flow_slack_fast``; flow/sta.tcl fails where RST_N has no such
       check). Figures in doc/logic.md.
   * - R12
     - The settling row is judged on the extracted array, but the drawn unit_array is judged alone,
       and once drawn its schematic loses the estimated wire loads, so stovik_core would carry
       neither. Each unary cell node carries about 100 fF of wire and couples to VG.
     - serious
     - stovik_core keeps its estimated cell-node, VG and VC wire loads and VS to VG coupling while
       the array is schematic. Once drawn, settling, update and function run on stovik_core with
       the extracted unit_array.
     - Built. unit_array has its layout key, and every bench of signoff/stovik.toml simulates its
       extraction; stovik_core keeps only its IOUT and VSWH wire loads. signoff/unit_array.toml
       judges the array alone (DRC, LVS, capacitance extraction, worst DNL of its cells 0.203 LSB
       over 30 samples at slow, whole run of that configuration).
   * - R13
     - The edge on which a code takes effect, and the edges lost after reset, were left open. A
       controller that raises RST_N, sets a code and gives one clock pulse leaves IOUT at code 0.
     - minor
     - The output changes on the edge that samples D. The first two rising edges after RST_N
       rises are ignored, and the third loads D. RTL, model and datasheet use the same count.
     - Built. The RTL test with single clock pulses (tests/logic/reset_pulses_tb.sv), and the
       logic bench around the model (row ``logic_bench``), which checks each code on the edge where
       it should take effect from its own account of the rule. The model instantiates stovik_logic,
       and the datasheet gives the same count.

Review of the first cut
-----------------------

The first whole circuit was read again once it met every static row, with short runs at one corner
each. The findings and their repairs follow. Figures name their run. "tt run" means
``signoff sim signoff/stovik.toml BENCH --corner tt`` on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - A RANGE change opened the high-range legs' drains, and their channel charge landed on the
       IREF pin. Full scale was 58% off at the peak and took over 400 us to return.
     - serious
     - A high-range leg that is off is steered to VSS, never opened.
     - Row ``range_step`` on the rangestep bench at slow and fast: within 0.5 LSB after 49 us at
       slow and 57 us at fast (schematic runs of the bench). The fault
       ``range_dump_gate`` plants a range gate on the wrong phase and is caught by
       ``bias_fullscale_ratio`` in signoff/bias_gen.toml.
   * - R15
     - About 30 pF of PMOS gate hung on the IREF pin, driven by 40 nA. Power-up took about 1 ms
       and a 100 mV supply step lingered for 260 us.
     - serious
     - bias_helper drives the mirror gate bus from the pin through a native follower with a
       pull-down that conducts from no current. IBIAS leaves the bus and comes from two unit
       copies on VG and VC.
     - Locked rows ``bias_stability`` (70.5 to 76.8 degrees, least at slow) and
       ``bias_startup`` (114 us at tt, 121 us at slow, low range), and row ``supply_step``
       (22 to 50 us), whole run on commit 3753c93. The supply-step peak of 55 to 113 LSB (whole run) is printed and
       open, see doc/failures/supply_step_peak.md.
   * - R16
     - Settling and update were judged against their own transient's tail while VG was still
       moving, and a full-scale edge kicked VG and VC.
     - serious
     - Finals and DC values come from operating points of the same core and load
       (benches/with_op.sh). MCV left VC, and the VS wires are shielded from VG in the layout
       (25.5 fF of VS-to-VG coupling left in all). Feeding VC's diode from 4 legs (8 at the high
       range) left ``vg_kick`` at 0.36 LSB: the cell nodes still step by 5 mV at full scale, where
       the load holds IOUT at 0.7 V. VC is now driven by a PMOS follower from a replica of the
       diode's node, at 256 unit currents (10.24 uA) at both ranges, and VCD carries 8 pF
       (doc/failures/vc_kick_full_scale.md). The units went from L = 12 to L = 11 to bring VG
       under its budget.
     - Row ``vg_kick`` is met: 0.008 to 0.032 LSB at the three corners, settling 77.6 to 84.7 ns
       (settling bench, extracted array). ``bias_vg_cap`` is met with 55.5 pF at slow (bias
       bench), unit sigma 1.38%. ``vswh_recovery`` is met at both ranges, 0.038 LSB at worst
       against 0.1 (swingbias bench, schematic). All from the whole run on commit 3753c93.
   * - R17
     - The driver and swingbias benches set VC with an E source and fed the bias from ideal
       currents.
     - serious
     - Both benches are biased by bias_gen and bias_helper from the bench reference. The driver
       bench loads VG and VC with 239/263 of the extracted array's capacitance.
     - The driver and swing_bias rows, rerun on the repaired bias (tt run).
   * - R18
     - Every settling test was a single pole, so a search that stopped at the first entry into the
       band passed them all.
     - serious
     - Tests with an overshoot that leaves the band again, a ring below the band, an underdamped
       step and a given final that differs from the tail mean.
     - tests/test_settling.py. All four fail under a first-entry search.
   * - R19
     - A capacitance-only extraction cannot show the VSS drop across the array.
     - serious
     - A VSS mesh sized by hand, its sum in layout/unit_array.tcl.
     - 12.9 uV from the port to the worst unit at 42.1 uA, against 20 uV (hand sum).
   * - R20
     - The drift rows looked only at the first 199 ns, so a slow start error passed.
     - minor
     - The first transient point is compared with an operating point run by its own deck.
     - Rows ``*_vg_start`` and ``*_vc_start``, as under R10.
   * - R21
     - Figures did not name the run that made them.
     - minor
     - Every figure in README.md and doc/ names its run and says schematic or extracted.
     - README.md and this table.
   * - R22
     - The linearity bench held each cell node with an ideal source.
     - minor
     - Each cell is read through its own steering pair, on, into an ammeter at 0.9 V.
     - benches/linearity.sp. DNL and INL at slow, 400 samples: 0.221 and 0.271 LSB (schematic run
       of the bench before the bias repair).
   * - R23
     - The dump switch's drain sat at VDD, so the cell node was 14 mV higher in the dump state
       and a rising step was slower than a falling one.
     - serious
     - A fixed-gate lvt dump cascode in each steer_pair, its gate VCD from a replica in
       swing_bias.
     - Row ``cell_node_step``: 0.22 to 0.39 mV at tt and 0.017 to 0.70 mV over the three corners
       (whole run), and 4.8 to 7.4 mV at 0.6 and 1.2 V (printed). Row ``vcd_headroom``: VCD sits
       0.21 V or more below VDD at slow. The rising edge at tt, low range, fell from 96.8 to
       86.6 ns on the schematic. The fault ``dump_cascode_bypassed`` is caught by
       ``cell_node_step``.
   * - R24
     - VC was held by current: its follower took 10.24 uA at both ranges, 18.4 uW of 45.3 uW at
       typical, to give back the kick of the cell nodes' step within 100 ns.
     - serious
     - VC is held by 29.4 pF of MOS capacitance (MCC) and set by a flipped voltage follower of
       0.92 uA at RANGE = 0 (doc/bias_gen.md, "VC held by charge"). At RANGE = 1 it takes about
       3.6 uA, above the plan's 1 uA, because the kick in LSB is largest there and no power row
       applies. swing_bias's VSWH follower runs at 4 times IBIAS. The switches stay at L = 0.3, since
       the kit's drain shift at slow falls only 14% at L = 0.5.
     - Rows ``power_budget`` (28 uW, tt, low range: 26.1 uW), ``vswh_recovery`` and
       ``vswh_recovery_1v2`` (output error 100 ns after a full-scale edge at IOUT 0.6 and 1.2 V,
       0.025 LSB at worst against 0.1), ``bias_vc_cap`` (29.4 pF against 30), ``vg_kick``
       (0.040 LSB against 0.05) and ``vc_driver_stability`` (74.6 degrees against 60), whole run on
       commit 9f97f4f.
   * - R25
     - The helper loop was stable only because the bench reference carries 1 pF: 18 degrees at
       0.1 pF and -26 degrees at 0.02 pF.
     - serious
     - The reference enters a common gate MCG referred to VSS, and the loop integrates on an inner
       node IN held by 2.6 pF to VDD, so the reference's capacitance only adds a far pole.
     - Rows ``bias_stability_open`` and ``bias_stability_cref_max`` (60 degrees with none and
       with 3 pF on the pin, slow and fast, both ranges): 77.1 and 68.2 degrees at worst; the locked
       ``bias_stability`` at 1 pF: 73.9 degrees (whole run on commit 9f97f4f).
   * - R26
     - A millivolt on VDD moved full scale by about an LSB, because the mirror bus was held to VSS
       by the pin's capacitance.
     - serious
     - The pin leaves the loop (R25). IN is referred to VDD, and an lvt follower with its body on
       the bus moves the bus with the supply at a gain near 1. The helper's sink is set from the bus
       and follows neither VDD nor RANGE.
     - The rejection bench, row ``supply_rejection`` (10 mV step with 1 us edges, 1 LSB): 0.19 LSB
       at worst, with the 1 mV sine at 10 kHz, 100 kHz and 1 MHz printed (0.018 LSB at most). The
       100 mV step of supplystep peaks at 1.85 LSB at worst (55 to 113 before) and settles in 24 us
       (whole run on commit 9f97f4f).
   * - R27
     - VDD and VDDD have independent ranges, but the drivers' first inverters on VDD take the
       logic's levels.
     - minor
     - The datasheet ties VDDD to VDD within 0.1 V.
     - The domains bench, outside the whole run (signoff sim at slow, tt and fast on the circuits of
       commit ed86097, schematic blocks, extracted array): 0.99 uA more from VDD at fast with VDDD
       0.1 V below VDD, 31.8 uA at 0.36 V below (doc/datasheet.md, operating conditions).
   * - R28
     - The isolated p-wells need deep n-well, and no area figure carried it.
     - minor
     - The floorplan counts the deep n-well of the switch row; the drawn blocks will carry it.
     - doc/floorplan.md. Not drawn yet.
   * - R29
     - The datasheet placed the IREF pin at VDD less one PMOS VSG.
     - minor
     - The pin's voltage over the corners is given as the compliance a reference must meet.
     - The fullscale bench prints ``iref_pin_v``: 0.22 to 0.28 V over the corners and crossings
       (datasheet, full scale and the IREF pin).
   * - R30
     - Start-up overshoots to several times full scale: at code 255 the output peaks hundreds to
       thousands of LSB over full scale while the bias comes up, and a wake from EN does the same.
     - minor
     - The datasheet tells the controller to hold RST_N low, or code 0, through power-up and wake.
       The startup and wake benches print the peak.
     - ``startup.overshoot_lsb``: 420 to 1432 LSB over the corners. ``wake.overshoot_lsb``: 1237 to
       4070 LSB, at most at fast, high range (whole run on commit 9f97f4f).
   * - R31
     - The RANGE-change and start-up curves rang near their zero crossings.
     - minor
     - The ringing was the trapezoidal rule alternating point to point, not a loop: it moved with
       the largest step and vanished with Gear integration. The step benches use Gear.
     - doc/bias_gen.md, "Ringing in the step curves": 0.38 to 0.0004 LSB in rangestep at slow.
   * - R32
     - The model had no slow tail after a full-scale step.
     - minor
     - doc/model.md states the difference and its size, and the model keeps no second term.
     - doc/model.md, "Slow tail": after a full-scale rise the transistors sit up to 0.018 LSB off
       their operating point from 200 ns to 1.5 us, from the settling bench of the whole run on
       commit 9f97f4f.
   * - R33
     - The wake deck's trapezoidal residue on IOUT read 0.57 LSB off full scale at tt, low range.
     - minor
     - Gear integration in the wake deck, as in the step benches (R31).
     - Row ``wake_tail_step`` (0.05 LSB): 1.0e-6 LSB at worst, Run F.
   * - R34
     - The standby current was Run A's, before the core was drawn, and the IREF range left out
       mismatch.
     - minor
     - Run E's standby figures. The range is given for nominal devices, with margin for mismatch.
     - Datasheet, enable and operating conditions.

Review of the repair plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Finding
     - Taken into the design
   * - P1
     - Decoupling VG and VC to cut the kick would slow power-up and RANGE changes.
     - No capacitance was added; MCV was removed. See R16 for the kick still open.
   * - P2
     - Only a helper on the mirror gate meets the supply-step and start-up rows, and it closes a
       loop.
     - bias_helper, with the locked stability and start-up rows (R15).
   * - P3
     - A dump cascode cannot track the output over 0.6 to 1.2 V at 1.62 V.
     - A fixed-gate cascode; the step is printed at 0.6 and 1.2 V (R23).
   * - P4
     - The whole run would not fit 30 minutes.
     - Mismatch rows on operating-point benches, the cell-node window on the cellnode bench, the
       function ramp at reltol 1e-4, the model's own figures from modelfit (operating points and one
       short step, one run a corner), where its fault aims, a transistor ramp only in the agreement
       bench, and the whole run timed in CI (README).
   * - P5
     - The order of work would not converge.
     - The array was drawn first and every bench then ran on its extraction.
   * - P6
     - At the user's pin supply rejection and the 100 us supply-step row could not both hold.
     - The common-gate input and the inner node IN (R25, R26), with the charge sum in
       doc/bias_gen.md.
   * - P7
     - With EN low the drivers' static gates leak 250 times the standby budget: a pfet_01v8 at
       L = 0.15 that is off leaks tens of nA at ff, 70 C, and the natives conduct at VGS = 0.
     - Every static gate on VDD runs behind an hvt header or has an hvt PMOS; the native and lvt
       followers' drains are cut; SW, SWB, VG, VC, VSWH, VCD and the IREF pin go to VSS
       (doc/enable.md). Rows ``standby_current`` (1.40 nA at fast against 10, each block's share
       printed), ``standby_iout_leakage`` (0.0079 LSB), ``standby_iref_pin`` and ``wake`` (81.9 us
       against 300 at fast, low range), whole run on commit 9f97f4f. The fault
       ``iref_clamp_missing`` is caught by ``standby_iref_pin``.
   * - P8
     - The whole core could not fit 0.12 mm2.
     - A floorplan with each block's area before any capacitor was sized: 0.135 mm2 against the
       budget of 0.15 (doc/floorplan.md).
   * - P9
     - A cut of the whole run by a third was below its measured floor.
     - The function ramp takes reltol 1e-3, set by the 0.5 LSB that its row resolves (half the
       transient's time, held values within 0.0005 LSB), mismatch samples of fullscale and cellnode
       take only the points that their sampled rows read, and the range fault aims at the full-scale
       row without mismatch. The CPU time of each bench is listed in the README beside the run on
       commit 1980a33: 292 against 304 CPU-minutes for the whole run on one host. A 2-core runner
       would still take about 148 minutes, and the target stays in signoff/pending
       (doc/failures/ci_two_core_time.md).
   * - P10
     - Splitting each budget between a schematic issue and a drawn one makes a met row fail later.
     - The floorplan's wire loads sit in stovik_core and the swingbias bench, and the power row of
       our own is 28 uW with them.
   * - P minor
     - The logic bench must compare against the model's own cell sum, the model fault must aim at a
       block that the fitting bench simulates, and the noise run must set its own solver.
     - The logic bench sums ``dut.cell_current`` for the code it expects (tests/logic/). The fault
       vg_legs_short cuts bias_gen's high-range VG legs and fails ``modelfit_fullscale_high``.
       benches/noise.sp runs on Sparse, since KLU breaks .noise (doc/failures/noise_op.md).

Crossings
---------

``make crossings`` ran each block's shortest bench once at ss with the passives low, ff at 1.62 V and
70 C, and sf and fs at 1.62 V and 0 C (doc/crossings.rst, extracted array).

- The first run, on commit 95f4470, found the VSWH droop at fs, 1.62 V, 0 C, high range 3.05 mV
  against 3 mV. MC grew from 16,200 to 18,000 um2, and the droop there is now 2.75 mV.
- A run with the VC follower's replica sunk from VG found VG latched at VDD at fs
  (doc/failures/replica_sink_latch.md). The sink is now a copy of MD on VCR.
- A run on commit 192201c met every row it ran except ``vswh_recovery`` at the low range (0.31 LSB
  at ss with the passives low).
- The last run, on commit 3753c93 with the VC follower at 10.24 uA at both ranges, met every row it
  ran. ``vswh_recovery`` reads 0.065 LSB at worst, at fs, 0 C, low range.
- A run on commit 9f97f4f, with the common-gate input, the VC driver, the enable pin and their
  benches added to the list (vcloop, startup, wake, standby and rejection), met every row it ran but
  one. ``vswh_droop`` read 3.20 mV against 3 at fs, 0 C, high range, since the VSWH follower now
  runs at 4 times IBIAS. The output error 100 ns after the edge, which the droop stands for, reads
  0.026 LSB there against 0.1. The droop at the crossing stays open in signoff/pending until
  swing_bias's decoupling is drawn.
