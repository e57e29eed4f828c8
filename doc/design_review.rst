Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it at the worst corner and reported only faults that they could show. The table keeps
each finding, its fix and the run that covers it. Figures in the last column name their run; where
a row says "not run yet", the run is still owed.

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
       The pin current is 40.007 to 40.016 nA and the pin sits at 0.33 to 0.81 V (full sign-off
       run, schematic).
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
     - The settling bench prints ``vswh_err_mv`` 100 ns after each edge (1.6 to 1.8 mV); the
       swingbias bench prints the droop (2.3 to 2.9 mV, row ``vswh_droop``) and the output error
       100 ns after the edge (0.009 LSB or less, row ``vswh_recovery``). Schematic runs. The
       rail takes about 1.7 us to recover, far slower than planned, but its effect on IOUT is
       under 0.01 LSB.
   * - R5
     - The sign-off time was never summed, and a planted fault reruns its row at every corner.
     - serious
     - The run count is in the plan, each full ramp stays under 5 CPU-minutes, faults aim at
       operating-point benches, and CI times the whole run.
     - The timed CI run on a clean clone, with its figures in the README: 19 minutes on 8 cores
       and 136 CPU-minutes. Each full ramp takes about 13 CPU-minutes, so the 5-minute target is missed
       and stays open in signoff/pending.
   * - R6
     - The INL stretch yield was worked from the midcode sigma. The worst code is the maximum of a
       Brownian bridge, so at 2.0% unit sigma four runs in five miss 0.5 LSB.
     - minor
     - Unit sigma of 1.5% or less.
     - Row ``unit_sigma`` on the unit bench, 200 samples at the slow corner, 0 C, low range: 1.32%.
       The linearity rows give a worst INL of 0.27 LSB over 400 samples, inside the 0.5 LSB
       stretch (sign-off run, schematic).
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
     - The driver bench prints ``vs_dip_mv`` on both edges (1.9 to 3.0 mV) and
       ``cross_below_vswh_mv`` (1.5 to 12.9 mV), rows ``driver_vs_dip`` and ``driver_crossing``.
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
     - Rows ``*_vg_drift`` and ``*_vc_drift`` (100 uV) and ``*_op`` on settling, update, power and
       function. d_cosim runs Icarus once a process, so these benches cannot run a separate
       operating point; the drift before the first edge and the log's transient-op fallback stand
       in for the comparison. All read 0 in the sign-off run.
   * - R11
     - RST_N released asynchronously can leave part of the thermometer code loaded for a period.
     - minor
     - A two-stage reset synchroniser, asserting at once and releasing on a clock edge.
     - The Icarus reset test and the flow's recovery and removal slack (later work, listed in
       signoff/pending).
   * - R12
     - The settling row is judged on the extracted array, but the drawn unit_array is judged alone,
       and once drawn its schematic loses the estimated wire loads, so stovik_core would carry
       neither. Each unary cell node carries about 100 fF of wire and couples to VG.
     - serious
     - stovik_core keeps its estimated cell-node, VG and VC wire loads and VS to VG coupling while
       the array is schematic. Once drawn, settling, update and function run on stovik_core with
       the extracted unit_array.
     - Not built yet: the drawn array is listed in signoff/pending, with this rule.
   * - R13
     - The edge on which a code takes effect, and the edges lost after reset, were left open. A
       controller that raises RST_N, sets a code and gives one clock pulse leaves IOUT at code 0.
     - minor
     - The output changes on the edge that samples D. The first two rising edges after RST_N
       rises are ignored, and the third loads D. RTL, model and datasheet use the same count.
     - The RTL test with single clock pulses in tests/; the model and its logic bench are later
       work.
