Design review
=============

The architecture was reviewed before any circuit was designed, and a second
reading of the plan added three cases (S1 to S3). The step that closed the
corners and drew the core was reviewed in the same way (V1 to V5), and so was
the plan of the steps that cut the sign-off run's cost and draw every analog
block (W1 to W5). Each finding
below is kept with its failing case, its severity, the fix that is now in the
design, and the test or run that covers it, with its status. Unless a row names
another run, its figures come from the sign-off run of ``signoff/kazmon.toml``
and ``signoff/kazmon_core.toml`` that ``.ci/run`` made on a clean clone of
c6ec48e on 2026-12-26, with the drawn core extracted and every other block schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - high
     - With the auto-zero level at 0.3 V at 1.45 V, slow and cold, the pair
       needs about 1.0 V of Vsg and the tail goes into triode, so gain and
       settling collapse on the code 0 ramp and the step.
     - vaz comes from a replica of the tail and one pair device referred to
       vdd, with a resistor for the tail's saturation margin, and is clamped
       at about 0.12 V or more. The pair is W/L = 200 in weak inversion and
       its gate capacitance is counted in CT.
     - ``ota_loop`` prints ``vsd_tail_v`` and ``vsd_pair_v`` at every corner.
       Met. At the reset point the tail has 0.215 V, 0.367 V and 0.489 V and the pair
       0.59 V, 0.84 V and 0.96 V (ss, tt, ff). At the crossing ss_m40C_1v45_rclow the tail
       has 0.204 V (Crossing corners, kickback and noise, Block results).
   * - R2
     - high
     - Below about 1.4 V (ss) the pair cannot conduct with its gates at vaz,
       so the last decisions of a collapse come from latch imbalance and
       three highs in a row could clear the flag.
     - ``ready`` from a tail and pair replica falls below half its nominal
       current or with a dead bias. The sequencer counts a decision as low
       while ``ready`` or ``valid`` is low.
     - ``collapse`` prints ``deasserts`` (a row), ``high_below_1v45`` and
       ``ready_fall_v`` at every corner and code. Met: no deassertion and no high decision
       below 1.45 V at any corner and code, and ``ready`` falls at 1.33 V
       (ss), 1.24 V (tt) and 1.13 V (ff). The sequencer testbench forces
       ``ready`` and then ``valid`` low with high decisions, and the flag
       asserts on the third decision and stays asserted (row logic_bench).
   * - R3
     - high
     - Switching all plates on one edge drives fgf below ground, where the
       reset switch's junction takes charge off the gate.
     - Input plates rise before the bias plates fall and the bias plates rise
       before the input plates fall, one delay step apart. The OTA output is
       held while the plates move, so their transient is not integrated.
     - ``trip`` prints ``min_fgr_v`` and ``min_fgf_v`` and the plate intervals.
       Met. At code 0, the lowest case, the gates stay at or
       above 0.326 V and 0.324 V at tt, 0.220 V and 0.206 V at ss, and 0.445 V
       and 0.444 V at ff down to the trip, where the deck now stops. Over the
       whole ramp to the threshold minus 25 mV, the run on 06739b6 gave
       0.311 V and 0.245 V at tt, 0.202 V and 0.180 V at ss, and 0.431 V and
       0.303 V at ff. Every plate interval is longer than with the first delay
       line (README, Simulation time).
   * - R4
     - high
     - A latch that resets on the edge that releases the gates kicks fgf and
       shifts the trip point by about 21 mV.
     - The StrongARM resets one step after phi_r rises, while the OTA is in
       unity feedback, and nothing else switches on the release edge. Sample A
       tracks again only after ``latch`` has fallen.
     - ``make latch-edge`` (Latch edge and deep step runs) moves the latch's
       falling edge by scaling the last delay step's capacitor and runs the
       trip bench at code 8 at the three corners. Met. With the edge 0.88 to
       1.95 ns late or early, the trip point did not move at any corner, and
       the gates and samples moved by at most 0.022 mV at the rail (Latch edge
       and deep step runs, Latch edge on the signed-off design).
   * - R5
     - medium
     - Comparing a driven node with a bare hold capacitor leaves a
       code-dependent kickback error of 3 to 8 mV.
     - Two equal samples behind equal switches, so the StrongARM compares two
       passive nodes and its kickback is common mode.
     - The kickback bench of ``make review`` (bias, core, OTA, switches and
       latch, mismatch off, the extracted core, the phases of the signed-off
       decode with 3.9 ns steps). Met. The decision flips at -0.17, 0.15 and
       0.08 mV from zero at the rail at tt, ss and ff, after a 0.5 um dummy on
       sample B cancels the drop of out after the hold ends, which had put the
       flip at 1.45 to 1.90 mV (Crossing corners, kickback and noise, Kickback,
       and the design notes, Kickback offset).
   * - R6
     - high
     - Reset asserts the flag and the hysteresis units, so a bench that starts
       at its measuring level may never clear the flag.
     - Every bench clears the flag at the threshold plus 80 mV (1.80 V for the
       step) before it moves. A figure is not printed when the flag is not
       clear where it must be.
     - The measurement library voids ``error_mv``, ``hysteresis_mv`` and
       ``assert_ns`` in that case, and its tests cover it. Met. Every row bench
       now starts at its clearing level from the DC operating point, and the
       flag clears at 0.65 us at every corner.
   * - R7
     - medium
     - Sizing from the drawn unit area alone understates the MIM capacitance
       by 15 %, which pushes the phase margin and the supply current.
     - The unit is 1.5 um square (5.45 fF by the kit's equation) and the
       sizing scripts take the capacitance from that equation.
     - A pytest test of the unit capacitance, ``current`` with each block's
       share, and ``ota_loop`` at every corner. Met. The supply current is 67.8 to 68.6 uA at tt against
       80 uA, with each block's share in the README. The delay capacitors add
       about 15 uA of it.
   * - R8
     - medium
     - The sign-off run's whole-circuit time exceeds the CI budget.
     - 10 mV/us ramps, a jump to the threshold plus 22 mV after the clear, and
       2 us at 1.1 V.
     - The CPU time per simulated microsecond and the run's CPU sum are in the
       README. See V2 and V5.
   * - S1
     - high
     - Far below the threshold (code 15, 1.45 V, ss, -40 C) the OTA slews to
       its floor before a late sample A, so A and B are equal and the latch
       offset decides.
     - The OTA output is held from before the plates switch until after A is
       taken (``phi_h``), so A always holds the reset level and B holds the
       integrated difference.
     - The project's rows ``deep_step_response`` and ``deep_step_hold`` at every
       corner, and ``make deep-step-mismatch`` (20 mismatch samples at ss,
       -40 C, code 15). Met. The two rows are met at every corner (assertion
       after 696.1 to 697.2 ns, no deassertion), and with 20 mismatch samples
       every sample asserted within 697.3 ns, none deasserted, and none made a
       high decision with the rail below 1.5 V (Latch edge and deep step runs,
       Deep step on the signed-off design). Earlier runs of the same target
       found a reset that did not finish after a compare far below the
       threshold, fixed by the preamplifier's restore switches.
   * - S2
     - high
     - A configuration of kind models judges the schematic core, so a drawn
       core with 20 fF more on one gate would pass here and miss 20 mV.
     - The core is drawn, and its extracted netlist is in every whole-circuit
       bench, with a configuration of kind analog for its DRC, LVS and
       extracted simulation.
     - Met. ``signoff/kazmon_core.toml`` passes DRC, LVS and its core row, and
       every row of ``signoff/kazmon.toml`` simulates the extracted core.
   * - S3
     - medium
     - Ripple at an exact multiple of the clock (20 MHz) gives every decision
       the same phase, which the fixed 20.3 MHz case never examines.
     - The model sweeps ripple frequency, including multiples of the clock at
       several phases, and amplitude, and records the false-trip boundary.
     - ``make ripple-map`` and the row model_ripple. Met. At code 7 on the
       1.70 V rail the model trips only on ripple at 5 MHz, from 273 mVpp at
       its worst phase, and nothing at 20 MHz or 20.3 MHz trips it up to the
       400 mVpp swept, because each decision integrates the rail over the
       compare window (Ripple map of the model). These are model figures.
       The transistors were run at 20.3 MHz alone (the row ripple).
   * - V1
     - high
     - Unmatched coupling from a gate to a moving plate net shifts the trip
       by VDD x DX / Cb, 3.7 mV per fF at tt and code 8. A met4 strap over
       another net's bottom plate couples about 0.32 fF to it, so
       interleaving the two gates' units forces such crossings.
     - Each gate's groups form their own common-centroid block, the two
       blocks are mirror images, and each gate's met4 straps run over its own
       units only, with one pad geometry for every unit.
     - The core row of ``signoff/kazmon_core.toml`` on the extracted core at
       the three corners, every whole-circuit trip row on the extracted core,
       and the coupling table of the drawn core (README). Met. The core row reads 0.42 to 1.84 mV on the extracted
       core over the three corners and codes 0, 8 and 15, and the whole-circuit
       trip rows -3.02 to -0.75 mV. The couplings predict +0.47, +0.78 and
       +1.22 mV at codes 0, 8 and 15, and every group's centroid offset is
       0.000 um.
   * - V2
     - high
     - The sequencer's delay line of 24 delay cells held about 8,400 of its
       11,000 time points in 4 us, and neither route of the plan reached
       12 s of CPU per simulated us.
     - Each delay step is one slow edge: a nand3_1 charging a 330 fF MIM
       capacitor in ``kazmon_delay``, squared by an inv_1. A fifth step lets
       the StrongARM evaluate alone on its edge.
     - ``make profile``, the trip bench's CPU time at tt, and the plate
       intervals and lowest gate levels at ss and ff before and after.
       Not met. ``make profile`` fell from 48 to 109 s and 10,997 time points
       to 12.6 s and 4,607 points, and every interval grew. The whole circuit
       costs 21 to 24 s per simulated us at tt, with 8 or with 2 runs on the
       machine, against 12 s. Looser simulator settings
       reached 9.5 s, but a StrongARM or a kit flip-flop then settled in its
       other state across one time step. The four attempts are in the design
       notes, and the item is in ``signoff/pending``.
   * - V3
     - medium
     - A layout fault that swaps two units of the two gates keeps every net,
       so nothing fails and the faults check fails.
     - The planted layout fault is a connectivity slip: a miscounted code
       allocation that puts one pair of code-3 units on code 2.
     - The ``[[fault]]`` of ``signoff/kazmon_core.toml``, which LVS catches.
       Met: the faults check passed in the sign-off run.
   * - V4
     - medium
     - On an even grid the centroid of a one-unit group (code 0) or a 37-unit
       group cannot sit on the block's centre.
     - Each gate's block is 11 by 19 sites with code 0 (fgf) and a fill unit
       (fgr) on the centre site, and every group is built of point-symmetric
       pairs of sites.
     - ``make layout`` prints each group's centroid offset. Met: every offset
       is 0.000 um in both axes (Drawn core, Array).
   * - V5
     - high
     - CI must land within 120 minutes on a machine of 2 cores as well, so the
       whole sign-off run must stay within about 2.5 hours of CPU.
     - Operating-point starts, shorter benches and the delay line of V2.
     - The README gives the run's wall time and CPU sum. Not met. The trip
       and hysteresis decks now stop once their figure is fixed. With the
       model, the flow and every fault added, the whole of ``.ci/run`` on
       da16f88 took 39.4 minutes on 8 cores and 17,327 s (4.8 hours) of CPU.
       The same ``.ci/run`` on fb4f74c held to two cores had not finished
       after 120 minutes (about 150 minutes in all at its rate). It is in
       ``signoff/pending``.
   * - W1
     - high
     - ``kazmon_bias`` holds an ideal zero-volt source for its reference
       current. LVS fails on an ideal element, so a drawn bias could never
       match, and every whole-circuit bench that reads the current through
       that source would lose its figure once the bias is extracted.
     - Before the bias is drawn, its sense node becomes a port and the
       zero-volt source moves one level up, where the harness and the
       measurement library read it. The top level's supply ammeters follow
       the same rule when the monitor becomes one macro.
     - ``signoff run signoff/kazmon_bias.toml`` (LVS match and bias_startup)
       and every whole-circuit bench printing iref_ua with the bias drawn.
       Done: the bias's reference resistor returns through the port iref to a
       zero-volt source in ``spice/kazmon.spice`` and ``benches/startup.sp``,
       where the harness and the measurement library read it. The drawn bias
       matches in LVS and meets bias_startup in its own configuration, and
       every whole-circuit bench of the ``.ci/run`` on 84ebefe printed iref_ua
       from its extraction. That run failed rows at ss with the drawn bias and
       latch, so the whole-circuit configuration simulates the bias's
       schematic again (the design notes, Drawn latch and bias in the whole
       circuit, and ``signoff/pending``).
   * - W2
     - high
     - Both planted circuit faults patch schematics of blocks that are drawn
       next (the OTA and the switch block). Once those blocks are extracted,
       a schematic patch changes nothing that the benches simulate, so the
       faults check would fail.
     - A circuit fault in a drawn block patches its schematic and its layout
       script together and is built with ``make layout``, so that the
       extraction carries the slip.
     - The faults check of ``signoff run signoff/kazmon.toml`` with the OTA
       and the switches drawn. Done: both patches change the block's schematic
       and its layout script, and both faults are built with ``make layout``.
       In patched copies of 895872e (with the model's buffer names of 84ebefe)
       the patched layouts matched their patched schematics in LVS,
       ota_loop at tt gave 8.4 degrees, and model_ripple at tt counted one
       false trip against none unpatched. The faults check of the sign-off run
       on 84ebefe caught both (the README, Results).
   * - W3
     - medium
     - fgr and fgf run from the switch block to the drawn core beside the
       plate nets. About 40 um of unmatched run beside pref or pbp couples
       about 4.5 fF, 17 to 23 mV at the rail, and no extraction covers that
       route yet.
     - The gate reset switches abut the core's gate terminals, or the two
       gate tracks are mirrored with vss shields, and the route's couplings
       join the coupling table. The macro step runs the trip, hysteresis and
       function rows on the extracted whole.
     - The coupling table with the route, and the trip rows on the extracted
       macro. Done for the route: the switch block brings fgr and fgf out as
       met4 stubs at its edge, 0.9 um either side of its axis, and the core's
       gate buses run out past its nine plate buses to meet them end to end, so
       the two gates have no route between blocks. Every plate bus now spans
       both gate blocks, so both gates cross each bus alike (about 0.037 fF a
       crossing). The README's coupling table gives the switch block's and the
       route's couplings. The macro's trip rows come with the macro.
   * - W4
     - medium
     - The blocks kept as they were drew 51.0 to 51.4 uA, so a sequencer of
       5 uA would put the monitor at 56 uA, over its 55 uA target. The line
       of nand3_1 steps into 330 fF alone drew 14.9 uA.
     - Each delay step is an inverter starved by one pbias and one nbias unit
       into a 4.8 fF MIM capacitor, squared by an inv_1 inside
       ``kazmon_delay``, which has its own supply ammeter at the top level.
       The line may draw 1.3 uA, the sequencer with it 3.7 uA and the monitor
       55 uA at tt.
     - The current bench's block shares at codes 0, 8 and 15. Met in the current bench of the
       sign-off run on cf9fd0b: the line draws 1.26 to 1.27 uA, the sequencer
       with it 3.19 to 3.59 uA and the monitor 54.11 to 54.68 uA at codes 0,
       8 and 15. Not met since the switch block is extracted: in the
       sign-off run on 861696a the line draws 1.26 uA, the sequencer with it
       3.60 to 4.45 uA and the monitor 55.42 to 57.11 uA
       (``signoff/pending``, supply_current_target).
   * - W5
     - medium
     - The CPU target of 10,800 s left the next step no room: the two-core
       run would already need about 94 minutes, and the drawn blocks add
       four DRC, LVS and extraction passes and a dearer time point in every
       whole-circuit run.
     - The trip and hysteresis decks stop at the clock edge that registers
       their figure's decision, the function bench has no idle holds, and the
       delay line costs fewer time points a step. The target is 9,000 s of
       CPU on 8 cores and 90 minutes on 2 cores.
     - Both runs timed on a clean clone, with each bench's CPU in the README.
       Not met. ``.ci/run`` on clean clones of cf9fd0b took 37.9 minutes
       and 15,783 s of CPU on 8 cores, and 130.6 minutes and 15,414 s held
       to two cores, both ending in ``SIGNOFF PASS``. The run on da16f88
       took 17,327 s. The three attempts of this step are in the design
       notes, and the row simulation_cost is in ``signoff/pending``. With
       the core, the switch block and the preamplifier extracted the
       ``.ci/run`` on 861696a took 58.5 minutes and 23,927 s of CPU on 8
       cores; the README lists what drawing the blocks added.

Noise estimate
--------------

The plan's error budget gives the sampled noise 0.3 mV rms at the rail. The
noise bench of ``make review`` (configuration ``crossings/review.toml``, the
extracted core) estimates 0.96, 0.72 and 1.24 mV rms at tt, ss and ff, with
the compare window weighted, the preamplifier noise that the auto-zero cancels
subtracted, and the samples' kT/C added. The gates' kT/C alone is 0.20 to
0.34 mV at the rail, so the budget is out of reach at ff with the present
array whatever the preamplifier. Three attempts to lower the estimate (a
0.94 pF and a 0.70 pF Miller capacitor, and a strong-inversion mirror load)
are in the design notes, none was kept, and the item is in
``signoff/pending`` (Crossing corners, kickback and noise, Noise estimate).
