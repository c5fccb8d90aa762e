Crossing corners, kickback and noise
====================================

The three signoff corners tie the slow process to cold and low supply with
high passives, and the fast process to hot and high supply with low passives.
The crossing corners below break those ties once, outside CI, so that a block
that only works because its worst cases never meet is found. They are defined
in ``crossings/kazmon.toml``, which lies outside ``signoff/`` so that CI does
not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - What it crosses
   * - ff_125C_1v45
     - ff
     - 1.45
     - 125
     - low
     - fast and hot at the lowest supply
   * - ss_m40C_1v45_rclow
     - ss
     - 1.45
     - -40
     - low
     - slow and cold with fast passives
   * - ff_125C_1v98_rchigh
     - ff
     - 1.98
     - 125
     - high
     - fast and hot with slow passives
   * - tt_27C_1v10
     - tt
     - 1.10
     - 27
     - typical
     - the collapsed rail, where the flag must hold

vio is 1.62 V at every crossing corner except ff_125C_1v98_rchigh, where it is
1.98 V, and vref is 1.2 V.

Running the crossings
---------------------

Each block is run once with its shortest bench. The analog blocks with their
own bench use it (startup for kazmon_bias, ota_loop for kazmon_ota). The
blocks that are judged only by whole-circuit benches use the step response at
code 8 (kazmon_core, kazmon_switches and kazmon_latch) or the function bench at
code 8 (kazmon_seq).

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Summary
   * - ``make crossings-blocks``
     - ota_loop at the three crossings from 1.45 V up, startup with both ramps at all four
     - ``build/crossings/blocks.md``
   * - ``make crossings-circuit``
     - trip, step and function at code 8 at the three crossings from 1.45 V up
     - ``build/crossings/circuit.md``
   * - ``make crossings``
     - both of the above
     - both of the above
   * - ``make review``
     - kickback and noise at the three signoff corners
     - ``build/crossings/review.txt``

The trip, step and function benches ignore the corner supply, because the rail
is the monitored input and the benches set it. At tt_27C_1v10 they would repeat
the typical corner, so they are not run there. Each printed line is also kept
beside its table (``blocks.txt``, ``circuit.txt``).

Block results
-------------

These figures come from ``make crossings-blocks`` (configuration
``crossings/kazmon.toml``, benches ota_loop and startup) run on the working
tree that was committed as 895872e, where every analog block is drawn and
extracted. The first column of each pair is that run, the second the earlier
run of the same target with every block but the core as a schematic, on the
signed-off design with the preamplifier's restore switches. The 1.1 V row of
the earlier run comes from ``signoff sim crossings/kazmon.toml ota_loop
--corner tt_27C_1v10``; it was not run again on the drawn blocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, drawn (deg)
     - Phase margin, schematic (deg)
     - Unity-gain frequency, drawn (MHz)
     - Unity-gain frequency, schematic (MHz)
     - Tail Vsd, drawn (V)
     - Pair Vsd, drawn (V)
   * - ff_125C_1v45
     - 64.1
     - 64.2
     - 15.8
     - 17.3
     - 0.397
     - 0.525
   * - ss_m40C_1v45_rclow
     - 61.3
     - 62.0
     - 14.5
     - 15.9
     - 0.201
     - 0.579
   * - ff_125C_1v98_rchigh
     - 71.4
     - 72.1
     - 11.0
     - 12.0
     - 0.463
     - 1.000
   * - tt_27C_1v10 (not judged)
     - not run
     - 37.1
     - not run
     - 4.0
     - not run
     - not run

The phase margin row (at least 60 degrees) is met at every crossing from 1.45 V
up on the drawn preamplifier, with 1.3 degrees to spare at ss_m40C_1v45_rclow
(2.0 degrees on the schematic). An earlier run of the same
target on the design before the restore switches and the latest sequencer read
68.1, 65.7 and 75.2 degrees. What moved the margins by 3 degrees has not been
traced: the signoff corners read the same before and after the restore
switches (ota_loop in the design notes, Incomplete reset after a compare far
below the threshold). The lowest tail Vsd, 0.204 V at ss_m40C_1v45_rclow, is close to the
0.215 V of the ss signoff corner, and the loop gain there is as high as at that
corner, so the tail is still saturated. At 1.1 V, in a run of
``signoff sim crossings/kazmon.toml ota_loop --corner tt_27C_1v10``, the tail
is in triode and the margin falls to 37 degrees. The loop is still stable, and below the rail where
``ready`` falls no decision is used, so the row is not applied at 1.1 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference current, 1 us ramp, drawn (uA)
     - Reference current, 100 us ramp, drawn (uA)
     - Reference current, schematic (uA)
     - ready, drawn
   * - ff_125C_1v45
     - 1.254
     - 1.254
     - 1.295
     - high
   * - ss_m40C_1v45_rclow
     - 0.979
     - 0.991
     - 1.022
     - high
   * - ff_125C_1v98_rchigh
     - 0.959
     - 0.959
     - 0.991
     - high
   * - tt_27C_1v10
     - -0.001
     - 0.852
     - 0.876
     - low

The start-up row (at least 0.5 uA) is met at every crossing from 1.45 V up on
the drawn bias. At 1.1 V the drawn bias does not start within 5 us after a
1 us ramp, where the schematic did; after a 100 us ramp it starts, and
``ready`` is correctly low at 1.1 V either way. No row of the specification
runs at 1.1 V. The cause is not yet found, and the item is in
``signoff/pending`` (the design notes, Drawn bias at 1.1 V). The whole-circuit
crossings below were not run again on the drawn blocks.

Whole-circuit results
---------------------

These figures come from ``make crossings-circuit`` (configuration
``crossings/kazmon.toml``, benches trip, step and function at code 8, the
extracted core with the other blocks as schematics), run on the signed-off
design (c6ec48e): five MIM-loaded delay steps, the two-register decision
filter, the preamplifier's restore switches, and gear steps at reltol 1e-4. The trip bench judges the core, the
switches and the latch, the step bench the response, and the function bench
the sequencer with every other block. The trip run stops when the flag
asserts, so its lowest gate levels cover the ramp down to the trip.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip error (mV)
     - Response (ns)
     - Function errors
     - Lowest fgr and fgf (V)
     - t_no (ns)
   * - ff_125C_1v45
     - -2.95
     - 696.2
     - 0
     - 0.542, 0.542
     - 2.89
   * - ss_m40C_1v45_rclow
     - -0.79
     - 697.2
     - 0
     - 0.292, 0.288
     - 4.28
   * - ff_125C_1v98_rchigh
     - -4.95
     - 696.1
     - 0
     - 0.584, 0.583
     - 3.68

Every row is met at every crossing: the trip error (-20 to 20 mV) and its
stretch target (-10 to 10 mV), the response (at most 1000 ns) and the function
checkpoints (none missed out of four). No figure comes near its limit, so no
project row is added.

The nine runs took 1,316 s of CPU (ngspice's total time in each run's log, with
up to nine runs sharing 8 cores): 322 s for the three trip runs, 231 s for
the step runs and 764 s for the function runs.

An earlier run of the same target on a line of four delay steps with 2 ns time
steps read +10.02 mV at the ss signoff corner from lost decisions. Its cause
and fix are in the design notes (Decisions lost at the latch's release).

Whole-circuit results with the starved delay line
-------------------------------------------------

The same benches were run again on the present circuit, whose delay steps are
starved by mirrors of the bias and whose preamplifier output is held until
k5 (``signoff sim crossings/kazmon.toml trip step function -j 5 --out
build/crossings/circuit``, the commands of ``make crossings-circuit`` with
more jobs, on 5cec5eb). ``make crossings-blocks`` was run
again on db182c8, whose circuit is that of cf9fd0b, with edits to the
README and the design notes not yet committed. Every figure of Block results
came out the same to the printed digit: phase margins of 64.2, 62.0 and
72.1 degrees, and reference currents of 0.876 to 1.295 uA, with ready low
only at tt_27C_1v10. A starved step
follows the bias current, which is highest with low resistors, so the
shortest steps are at ff_125C_1v45 and the ss crossing with low resistors
now has steps of about half its signoff corner's length.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip error (mV)
     - Response (ns)
     - Function errors
     - Lowest fgr and fgf (V)
     - t_no rising, falling (ns)
     - t_no before (ns)
   * - ff_125C_1v45
     - +1.19
     - 696.2
     - 0
     - 0.552, 0.552
     - 3.84, 3.43
     - 2.89
   * - ss_m40C_1v45_rclow
     - -0.68
     - 697.2
     - 0
     - 0.296, 0.292
     - 6.52, 4.95
     - 4.28
   * - ff_125C_1v98_rchigh
     - +1.17
     - 696.1
     - 0
     - 0.597, 0.596
     - 7.33, 6.58
     - 3.68

Every row is met at every crossing, and every rising step is longer than
the nand3_1 line's at the same crossing. The function bench found the flag asserted
until ready rose at every crossing, with two or three plate edges before
ready, as at the signoff corners. The nine runs took 3,669 s of ngspice time
with up to ten runs sharing 8 cores: 1,052 s for trip, 975 s for step and
1,642 s for function.

Kickback
--------

The kickback bench (``benches/kickback.sp``) contains the bias, the core (the
extracted netlist), the OTA, the switches and the latch, with mismatch off. The
phases come from pulse sources through sky130_fd_sc_hd__buf_2 cells, in the
order of the sequencer's decode with a 3.9 ns step between taps, the step at
tt (t_no in the trip bench). Each phase below is given from the rising clock
edge, with t the step.

.. list-table::
   :header-rows: 1

   * - Phase
     - High from
     - Until
   * - phi_h
     - t
     - 4t
   * - phi_b
     - 2t
     - 100 ns
   * - clr
     - 100 ns
     - 100 ns + t
   * - latch
     - 100 ns + t
     - 100 ns + 5t
   * - phi_r
     - 100 ns + 4t
     - 200 ns
   * - phi_g
     - 100 ns + 4t
     - 100 ns + 5t
   * - phi_a
     - 100 ns + 5t
     - 200 ns + 2t

The plates stay at their reset levels, and an input difference is injected on
fgr through one array unit driven through 1 kOhm with a 1 ns edge at phi_c
time. fgf carries an equal unit to ground. Each probe runs four cycles after
one cycle of reset and keeps the fourth decision, and the injected step is
bisected twelve times between -1 V and +1 V. The input difference is the gate
difference at the latch edge minus the one just before the gates are
released, so charge injection of the reset switches is part of it.

k1 is taken in the same run. The gate difference per volt of injected step,
s, is measured at both ends, and k1 = 80 s / (1 - s), because the rail drives
80 units of the same size and the injection unit adds one unit to the gate.
The gain from the gate difference to B - A at the latch edge is taken from the
same two runs, and the latch's share is B - A at the flip divided by that gain
and by k1.

.. list-table::
   :header-rows: 1

   * - Corner
     - k1
     - Gain to B - A
     - Flip at the gates (mV)
     - Flip at the rail (mV)
     - Latch share at the rail (mV)
   * - tt_27C_1v80
     - 0.316
     - 7.58
     - -0.053
     - -0.17
     - -0.09
   * - ss_m40C_1v45
     - 0.329
     - 5.05
     - 0.048
     - 0.15
     - 0.33
   * - ff_125C_1v98
     - 0.298
     - 11.3
     - 0.025
     - 0.08
     - -0.12

These figures come from ``signoff sim crossings/review.toml kickback``, the
bench that ``make review`` runs (the extracted core, reltol 1e-3 with gear
steps). The decision flips within 0.17 mV of zero at the rail at every corner, inside the 1 mV that
the review's test for R5 asks.

Without the dummy on sample B (``Xlift_b`` in the switch block) the same bench
flipped 1.86, 1.90 and 1.45 mV from zero at tt, ss and ff. A copy of the
bench with no injected step, which reads out, A and B at each sample edge, splits that offset as below, each part referred to the rail
through the gain and k1 of the same corner.

.. list-table::
   :header-rows: 1

   * - Part (mV at the rail)
     - tt_27C_1v80
     - ss_m40C_1v45
     - ff_125C_1v98
   * - Move of out from sample A to sample B
     - 1.56
     - 1.74
     - 1.64
   * - Charge injection and feedthrough of switch B less switch A
     - 0.26
     - 0.13
     - 0.18
   * - Droop of A while it holds
     - -0.18
     - -0.23
     - -0.13
   * - Latch
     - 0.22
     - 0.23
     - -0.25

Once phi_h falls, out dips by 2.5 to 9 mV within a step and settles about 3 mV
(tt) below the level that sample A holds. That part is nearly the same at the
rail at every corner, because it grows with the preamplifier's gain. The
dummy on B cancels it and the switches' difference together. The droop of A
and the latch's share are left, and they differ in sign between corners.

The bench has no row, because the specification has none for it, and it
belongs in ``crossings/review.toml`` beside the noise estimate, outside CI. It
runs at the signoff corners, which ``crossings/kazmon.toml`` does not hold.

Noise estimate
--------------

Devices are silent in an ngspice transient, so the trip point's noise is an
estimate from ``.noise`` in ``benches/noise.sp``. The decision is the sign of
B - A, which integrates the gate difference from the end of the OTA hold to the
fall of phi_b (about 80 ns, centred about 60 ns after the gates are released).
Its noise has three parts.

#. The auto-zero. With the OTA in unity feedback (phi_r and phi_a high), the
   noise spectrum of fgr - fgf is taken from 100 kHz to 10 GHz and divided by
   k1. The whole band counts, because the sample frozen when phi_r falls holds
   all of it. The reset switches' kT/C and the OTA's noise over its loop
   bandwidth are both in this spectrum.
#. The compare window. With the gates floating on the array (1 TOhm to their
   reset levels for the operating point) and the plates at their compare
   levels for code 8, the OTA's open-loop noise at out is referred to an
   injection unit on fgr, divided by 80 (one injection unit is one of the 80
   rail units), and weighted by the window's sinc squared.
#. The samples. The kT/C of A and B is divided by the gain to B - A, taken as
   2 pi x 1 MHz x ``|out / (fgr - fgf)|`` x 80 ns from an ``.ac`` run in compare,
   and by k1.

The OTA's own noise is in the first two parts with opposite signs, so the
frozen sample and the same noise in the window cancel below about 3 MHz. The
bench subtracts their common part with its phase, 2 W Re(L exp(j 2 pi f 60 ns))
times the common spectrum, where W is the window's sinc and L is fgf / fgr in
the reset loop. The common spectrum is taken as the smaller of the open-loop
spectrum and the reset spectrum over ``|L|`` squared. Below 100 kHz the weight of
this difference is under 0.2 %, and the same run from 1 kHz gave the same
estimate at tt to 0.1 uV. k1 comes from an ``.ac`` run in the compare
configuration, and the gate and sample capacitances from currents driven into
fgr and A at 1 MHz.

The monitor's configuration uses KLU, which breaks ``.noise``, so the noise
bench runs from ``crossings/review.toml``, whose ``[spice]`` options leave it
out. Each run's log shows ngspice's own sparse solver. The same deck checks
the poly resistors: a lone res_high_po_0p35 (l=12 um, the nulling resistor)
carrying 1 uA shows a noise density of 0.997 to 0.998 times 4kTR at every
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate capacitance (pF)
     - k1
     - kT/C of both gates (uV)
     - Auto-zero at the gates (uV)
     - Auto-zero at the rail (uV)
     - Compare window at the rail (uV)
     - Samples at the rail (uV)
     - Sum without the common part (uV)
     - Estimate at the rail (uV rms)
   * - tt_27C_1v80
     - 1.28
     - 0.315
     - 80
     - 289
     - 917
     - 433
     - 99
     - 1019
     - 961
   * - ss_m40C_1v45
     - 1.56
     - 0.328
     - 64
     - 230
     - 700
     - 412
     - 121
     - 821
     - 718
   * - ff_125C_1v98
     - 1.06
     - 0.297
     - 102
     - 355
     - 1194
     - 447
     - 87
     - 1278
     - 1243

These figures come from ``signoff sim crossings/review.toml noise`` (bench
noise, the extracted core, the other blocks as schematics, about 10 s of CPU for
the three corners). The estimate is 0.72 to 1.24 mV rms at the rail, against
the 0.3 mV of the architecture plan's error budget. The auto-zero term
dominates. Of its 289 uV at the gates at tt, the NMOS mirror load gives about
220 uV, the input pair about 100 uV, the reset switches about 70 uV and the
bias about 45 uV (per-device totals of the same ``.noise`` run). The StrongARM's
own noise cannot be taken from ``.noise`` and is not included.

The gates' kT/C alone is 0.26 mV at the rail at tt, 0.20 mV at ss and 0.34 mV
at ff, and with the samples' kT/C it is 0.27, 0.23 and 0.35 mV, so with the
present array the budget cannot be met at ff even with a noiseless OTA. The
attempts to lower the estimate are in the design notes (Noise estimate and
three attempts).

Planted circuit fault
---------------------

``tests/faults/miller_to_ground.patch`` ends the four Miller capacitor units on
vss instead of out, so the OTA has no Miller compensation. Its entry in
``signoff/kazmon.toml`` names the row ota_stability. In the faults check of
the sign-off run on c6ec48e the patched row read 8.4, 6.7 and 5.1 degrees at
tt, ss and ff, against at least 60, so the fault is caught. Without the patch
the same run read 71.8, 69.8 and 66.5 degrees.
