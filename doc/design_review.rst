Design review
=============

The architecture was reviewed before any circuit was designed, and a second
reading of the plan added three cases (S1 to S3). Each finding below is kept
with its failing case, its severity, the fix that is now in the design, and the
test or run that covers it. The status says what has been run so far. Every
figure in it comes from the sign-off run of ``signoff/kazmon.toml`` that
``.ci/run`` made on a clean clone on 2026-12-25, on the schematic with estimated
wire loads.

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
       At the reset point the tail has 0.215 V (ss), 0.367 V (tt) and 0.489 V (ff) and the pair 0.59 V, 0.84 V and 0.96 V. The trip rows are met at every corner.
   * - R2
     - high
     - Below about 1.4 V (ss) the pair cannot conduct with its gates at vaz,
       so the last decisions of a collapse come from latch imbalance and
       three highs in a row could clear the flag.
     - ``ready`` from a tail and pair replica falls below half its nominal
       current or with a dead bias. The sequencer counts a decision as low
       while ``ready`` or ``valid`` is low.
     - ``collapse`` prints ``deasserts`` (a row), ``high_below_1v45`` and
       ``ready_fall_v`` at every corner and code. Met on the schematic at every corner and code: no deassertion and no high decision below 1.45 V. ``ready`` falls at 1.33 V (ss), 1.24 V (tt) and 1.13 V (ff).
   * - R3
     - high
     - Switching all plates on one edge drives fgf below ground, where the
       reset switch's junction takes charge off the gate.
     - Input plates rise before the bias plates fall and the bias plates rise
       before the input plates fall. The OTA output is held while the plates
       move, so their transient is not integrated.
     - ``trip`` prints ``min_fgr_v`` and ``min_fgf_v``. At code 0, the lowest case, the gates stay at or above 0.30 V and 0.25 V at tt and 0.19 V and 0.17 V at ss.
   * - R4
     - high
     - A latch that resets on the edge that releases the gates kicks fgf and
       shifts the trip point by about 21 mV.
     - The StrongARM resets one t_no after the gates are reconnected, while
       the OTA is in unity feedback, and nothing else switches on the release
       edge.
     - The trip rows at every corner. The run with the latch edge moved by
       1 ns each way has not been made. Not yet built. Only the trip rows cover it now, and they are met at every corner.
   * - R5
     - medium
     - Comparing a driven node with a bare hold capacitor leaves a
       code-dependent kickback error of 3 to 8 mV.
     - Two equal samples behind equal switches, so the StrongARM compares two
       passive nodes and its kickback is common mode.
     - The OTA, samples and latch bench with mismatch off has not been built.
       Not yet built. The trip rows are met at every corner on the whole circuit.
   * - R6
     - high
     - Reset asserts the flag and the hysteresis units, so a bench that starts
       at its measuring level may never clear the flag.
     - Every bench clears the flag at the threshold plus 80 mV (1.80 V for the
       step) before it moves. A figure is not printed when the flag is not
       clear where it must be.
     - The measurement library voids ``error_mv``, ``hysteresis_mv`` and
       ``assert_ns`` in that case, and its tests cover it. Met. Every bench holds its clearing level until the flag is clear at every corner (see the design notes on the clearing time at ss), and pytest covers each voided case.
   * - R7
     - medium
     - Sizing from the drawn unit area alone understates the MIM capacitance
       by 15 %, which pushes the phase margin and the supply current.
     - The unit is 1.5 um square (5.45 fF by the kit's equation) and the
       sizing scripts take the capacitance from that equation.
     - A pytest test of the unit capacitance, ``current`` with each block's
       share, and ``ota_loop`` at every corner. Met at typical. The pytest known-answer test of the unit capacitance passes, and the supply current with each block's share is in the README.
   * - R8
     - medium
     - The sign-off run's whole-circuit time exceeds the CI budget.
     - 10 mV/us ramps, a jump to the threshold plus 22 mV after the clear, and
       2 us at 1.1 V.
     - The CPU time per simulated microsecond is in the README. Not met. A whole-circuit run costs about 30 s of CPU per simulated microsecond, and the sequencer takes about half of it.
   * - S1
     - high
     - Far below the threshold (code 15, 1.45 V, ss, -40 C) the OTA slews to
       its floor before a late sample A, so A and B are equal and the latch
       offset decides.
     - The OTA output is held from before the plates switch until after A is
       taken (``phi_h``), so A always holds the reset level and B holds the
       integrated difference.
     - Already handled. The project's rows ``deep_step_response`` and ``deep_step_hold`` step the rail from the threshold plus 80 mV to 1.45 V at code 15. At ss, -40 C the flag asserted 697 ns after the step and did not clear in 5 us. With ``ready`` high, sample A held 0.25 V and sample B 0.02 V, so a latch offset of either sign cannot decide. A run with a latch offset added of each sign was not made.
   * - S2
     - high
     - A configuration of kind models judges the schematic core, so a drawn
       core with 20 fF more on one gate would pass here and miss 20 mV.
     - Once the core is drawn, its extracted netlist goes into every
       whole-circuit bench, with a configuration of kind analog for its DRC,
       LVS and extracted simulation.
     - Not built yet: the drawn core is on the pending list.
   * - S3
     - medium
     - Ripple at an exact multiple of the clock (20 MHz) gives every decision
       the same phase, which the fixed 20.3 MHz case never examines.
     - The model sweeps ripple frequency, including multiples of the clock at
       several phases, and amplitude, and records the false-trip boundary.
     - Not built yet: the model and its sweep are on the pending list.
