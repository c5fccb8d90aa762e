Latch edge and deep step runs
=============================

The StrongARM decides on the rising edge of ``latch``, when k1 falls one delay
step after the falling clock edge, and returns to reset when k5 falls, one
step after ``phi_r`` rises. By then the SR latch holds ``dec`` and ``valid``
and the preamplifier is in unity feedback, so the reset's kickback is
auto-zeroed before the gates are released, and sample A tracks again only
after ``latch`` has fallen. The runs below test that the trip point does not
depend on where that falling edge lands, and that no latch offset can clear
the flag after a step far below the threshold. Both run outside CI from
configurations in ``crossings/``.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Output
   * - ``make latch-edge``
     - trip at code 8, latch edge nominal, late and early, at the three signoff corners
     - ``build/latch_edge/reltol_1e-4/compare.txt``
   * - ``make deep-step-mismatch``
     - deep_step at code 15 with 20 mismatch samples at ss_m40C_1v45
     - ``build/deep_step/reltol_1e-4/runs.txt``

Both targets take ``RELTOL`` for the simulator's relative tolerance, 1e-4 by
default as in ``signoff/kazmon.toml``.

``make latch-edge`` moves the edge by scaling the capacitor of the fifth
delay step (``benches/latch_edge_netlist.py`` writes the three delay netlists
into ``build/latch_edge``): 1.4 times the area for the late edge and 0.6 times
for the early one. Only the latch gate reads k5, so nothing else moves.

Latch edge on the signed-off design
-----------------------------------

These figures come from ``make latch-edge`` (configuration
``crossings/latch_edge.toml``, bench trip, code 8, ``--samples 0``, the
extracted core, gear steps at reltol 1e-4 as in ``signoff/kazmon.toml``), on
c6ec48e. Each trip run stops when the flag asserts, so 16 decisions lie on the
ramp. The shifts of the edge are the median and range over those cycles
against the nominal run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip point, all three runs (V)
     - Late edge shift (ns)
     - Early edge shift (ns)
     - Trip shift, late, from the gates and from B - A (mV)
     - Trip shift, early, from the gates and from B - A (mV)
   * - tt_27C_1v80
     - 1.6171
     - +1.09 (+1.07 to +1.12)
     - -1.12 (-1.15 to -1.08)
     - +0.000, -0.000
     - -0.001, -0.004
   * - ss_m40C_1v45
     - 1.6172
     - +1.89 (+1.83 to +1.97)
     - -1.95 (-2.03 to -1.88)
     - +0.018, +0.010
     - +0.022, +0.015
   * - ff_125C_1v98
     - 1.6170
     - +0.88 (+0.87 to +0.90)
     - -0.89 (-0.92 to -0.88)
     - +0.000, -0.002
     - +0.007, +0.004

The trip point is the same in all three runs at every corner, and the gates
and samples move by at most 0.022 mV at the rail, against the 1 mV of the
test, so finding R4 is closed. The rising edge of ``latch`` does not move. The
nine runs took 1,000 s of CPU, with up to nine runs sharing 8 cores.

With trapezoidal steps in place of gear (trtol 15 or 20, with or without
device bypass), the late run at ss lost its decision as described in the
design notes (Simulation cost after a fourth attempt), which is one reason
the configuration keeps gear.

Deep step on the signed-off design
----------------------------------

``make deep-step-mismatch`` (configuration ``crossings/deep_step.toml``, bench
deep_step, ss_m40C_1v45, code 15, 20 mismatch samples, the extracted core,
gear steps at reltol 1e-4) on c6ec48e asserted the flag 697.1 to 697.3 ns
after the step in every sample, never deasserted it, and made no high
decision with the rail below 1.5 V, so the project's rows
``deep_step_response_mismatch``, ``deep_step_hold_mismatch`` and
``deep_step_high_mismatch`` are met. ``ready`` fell at 1.45 V in some samples,
which then counted every later decision low (1 to 18 decisions with ``ready``
high in 5 us). The 20 runs took 2,893 s of CPU.

Three earlier runs of the same target led there.

#. At reltol 1e-3, before the configuration's tolerance was tightened, 6
   samples made high decisions at 1.45 V on every other cycle, never three in
   a row, from B - A of +30 to +150 mV.
#. At reltol 1e-4 with trtol 20, 12 samples made 1 to 6 such decisions. A copy
   of sample 16 traced them to a reset that did not finish after a compare far
   below the threshold, fixed by the preamplifier's restore switches (design
   notes, Incomplete reset after a compare far below the threshold).
#. With that fix, still at trtol 20, no high decision was left on the low rail,
   but samples 5 and 20 asserted the flag 160 ns after the step, because the
   flag's flip-flop set itself as ``ready`` fell with the clock high. The same
   deck at the default trtol kept the flip-flop's state (design notes,
   Simulation cost after a fourth attempt). The count of high decisions also
   took in the first decision after the step, whose compare phase came before
   it, and now counts only decisions taken with the rail below 1.5 V.

Earlier runs
------------

The rest of this page records the runs made on an earlier sequencer, with four
delay steps, the latch reset at k4 and sample A tracking from ``phi_r``, and no
step limit in the decks. Its latch edge was moved by a lossless line in the
sequencer netlist. These runs found the lost decisions whose fixes are in the
design notes.

Moving the latch edge
~~~~~~~~~~~~~~~~~~~~~

``benches/latch_edge_netlist.py`` writes three copies of the sequencer's
netlist into ``build/latch_edge``. The nominal copy is the synthesised netlist
unchanged. In the other two, the latch gate (``u_latch``, an and2b_2) takes
its k4 input through a lossless line (ngspice's LTRA model) between two
unity-gain controlled sources. k4 loses only the latch gate's input load, and
the product's netlist is not touched. k4 rises while k1 holds ``latch`` low, so delaying
the whole of k4 moves only the falling edge of ``latch``.

* Late: a 1 ns line.
* Early: a line of one clock period less 1 ns (199 ns), so each cycle's
  latch falls 1 ns before it would, from the second cycle on. The trip is read
  after 1 us.

An ideal line gives the same shift at every corner, which a kit cell and an RC
cannot. ngspice's T element was tried first and stopped on "Timestep too
small" at the first k4 edge at every corner with ``method=gear``.
``crossings/latch_edge.toml`` includes the specification's corners and rows
and points ``kazmon_seq`` at ``build/latch_edge/kazmon_seq_$variant.spice``,
and ``-D variant=late`` picks a copy. Every other block is as in
``signoff/kazmon.toml``, with the extracted core.

The shifts that the lines gave were measured in the trip runs themselves, as
the change in the time of each falling and rising edge of ``latch`` after
1 us against the nominal run. The line's output edge lands on the simulator's
time points, so the shift spreads around its 1 ns from cycle to cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Late, falling edge (ns)
     - Early, falling edge (ns)
     - Rising edge, either (ns)
   * - tt_27C_1v80
     - +0.97 (+0.80 to +1.29)
     - -1.03 (-2.07 to -0.81)
     - -0.04 to 0.00
   * - ss_m40C_1v45
     - +1.23 (+0.92 to +1.92)
     - -1.05 (-3.43 to -0.31)
     - 0.00 to +0.12
   * - ff_125C_1v98
     - +0.97 (+0.82 to +1.45)
     - -1.01 (-1.36 to -0.91)
     - 0.00 to +0.01

Each cell gives the median over the cycles and, in parentheses, the range.

Trip points
~~~~~~~~~~~

These figures come from ``make latch-edge`` (configuration
``crossings/latch_edge.toml``, bench trip, code 8, ``--samples 0``, reltol
1e-3, the extracted core). The error is the trip point minus 1.620 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (mV)
     - Late (mV)
     - Early (mV)
     - Late minus nominal (mV)
     - Early minus nominal (mV)
   * - tt_27C_1v80
     - -2.83
     - -2.84
     - -2.83
     - -0.01
     - 0.00
   * - ss_m40C_1v45
     - +10.02
     - -0.82
     - +3.27
     - -10.84
     - -6.75
   * - ff_125C_1v98
     - -3.01
     - -4.99
     - -3.02
     - -1.98
     - -0.01

The decisions of the 10 mV/us ramp lie 2 mV apart, so a trip point moves in
steps of about 2 mV, and a shift below one step reads as 0 or 2 mV. The test
(less than 1 mV each way) is met at tt, and at reltol 1e-3 it is missed at ss
both ways and at ff for the late edge.

The input that the latch sees does not move with its edge. The script
``benches/latch_edge_compare.py`` takes the five decisions of the nominal run
where B - A is closest to zero, reads B - A at the latch instant and fgr - fgf
at the falling clock edge before it (where sample B is taken) in every run at
the same instants, and refers each change to the rail by the slope of that
difference along the nominal ramp (fgr - fgf 0.60 to 0.62 V/V, B - A 3.1 to
7.0 V/V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Late, from the gates (mV)
     - Late, from B - A (mV)
     - Early, from the gates (mV)
     - Early, from B - A (mV)
   * - tt_27C_1v80
     - -0.01
     - -0.24
     - -0.05
     - -0.21
   * - ss_m40C_1v45
     - -0.03
     - 0.00
     - -0.08
     - -0.06
   * - ff_125C_1v98
     - +0.01
     - +0.05
     - 0.00
     - -0.04

Referred to the rail, the gates and the samples move by at most 0.24 mV, well
under the 1 mV of the test, so the kickback of the latch's reset is
auto-zeroed as planned. The trip points move because the decisions near the
trip are not a function of B - A alone at ss, and at ff within about 3 mV of
B - A.

.. list-table::
   :header-rows: 1

   * - Run at ss_m40C_1v45
     - Cycle (ns)
     - Rail (V)
     - B - A (mV)
     - Counted
     - What went wrong
   * - nominal
     - 2157
     - 1.6300
     - +19.5
     - low
     - ``dec`` high, but ``valid`` fell with ``latch`` at 2173.6 ns
   * - nominal
     - 3556
     - 1.6173
     - -3.2
     - high
     - ``dec`` high with B - A negative
   * - early
     - 2956
     - 1.6233
     - +6.4
     - low
     - ``dec`` low with B - A positive
   * - early
     - 3356 and 3556
     - 1.6186, 1.6173
     - +0.3, -2.8
     - high, high
     - ``dec`` high with B - A at or below zero
   * - late
     - none
     -
     -
     -
     - every decision with B - A beyond 0.3 mV follows its sign

In the nominal run at ss, ``valid`` set 1 ns after ``latch`` rose, as in every
other cycle. ``phi_r`` and ``phi_a`` rose 5.4 ns before ``latch`` fell, sample
A fell by 37 mV while the StrongARM was still enabled, and ``valid`` then fell
to 0 V together with ``latch``, long after k1 fell, so ``clr`` was low. The
decision was therefore counted as low, 10 mV above the threshold, and gave the
+10.02 mV that misses the stretch target of the trip error row (-10 to 10 mV)
at ss_m40C_1v45, code 8. ``signoff sim signoff/kazmon.toml trip --corner
ss_m40C_1v45 --at code=8 --samples 0`` gives the same +10.02 mV (72 s of CPU).
At ff the nominal and early runs counted low at B - A = -3.05 mV and the late
run high at -3.15 mV, so the latch's own offset there is about -3 mV of
B - A (about 0.4 mV at the rail), and the two runs differ by one decision.

The ss figures depend on the simulator's tolerance. ``make latch-edge
RELTOL=1e-4`` repeats the nine runs with a relative tolerance of 1e-4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (mV)
     - Late (mV)
     - Early (mV)
     - Largest shift (mV)
   * - tt_27C_1v80
     - -2.914
     - -2.914
     - -2.914
     - 0.000
   * - ss_m40C_1v45
     - -0.830
     - -0.830
     - -0.830
     - 0.001
   * - ff_125C_1v98
     - -3.006
     - -3.005
     - -3.001
     - 0.005

At reltol 1e-4 the three edges give the same decisions at every corner, so
the test (less than 1 mV each way) is met, and the nominal run at ss no longer
loses ``valid``. The lines moved the falling edge by +0.83 to +0.95 ns and
-1.07 to -1.28 ns (medians over the cycles), and the input that reaches the
latch moved by at most 0.04 mV at the rail
(``build/latch_edge/reltol_1e-4/compare.txt``).

At reltol 1e-3, the tolerance that ``signoff/kazmon.toml`` had then, the latch's falling
edge can drop a resolved decision, and near the trip its decision at ss
disagrees with B - A by up to 6.4 mV, about 2 mV at the rail. Which cycles go
wrong changes with the latch edge and with the time steps, so the trip point
moves by up to 10.8 mV although the input that reaches the latch moves by less
than 0.1 mV at the rail. The lost decision falls in the step between
``phi_r`` rising and ``latch`` falling, in which sample A is open while the
StrongARM and the SR latch's set path are still enabled (see the deep step
below). The nine runs at reltol 1e-3 took 819 s of CPU, 63 to 69 s for each
nominal run and 85 to 118 s for each run with a line, whose delayed edges
about double the time points. The nine runs at reltol 1e-4 took 1,688 s of
CPU, 131 to 270 s each.

Deep step with mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The deep step bench holds the rail at the code 15 clearing level (1.805 V)
until the flag clears, steps it to 1.45 V in 10 ns at 955 ns and holds it for
5 us. The project's rows on it (deep_step_response and deep_step_hold) have no
mismatch samples, so ``--samples 20`` on ``signoff/kazmon.toml`` does not give
them any: it runs the bench's samples without the rows' code, in folders named
``ss_m40C_1v45_sample_N``. ``crossings/deep_step.toml`` holds the same bench
with three rows at ss_m40C_1v45, code 15 and 20 samples each, one for
deep_step.assert_ns (at most 1000 ns), one for deep_step.deasserts (none) and
one for deep_step.high_after_step (none).

These figures come from ``make deep-step-mismatch`` (configuration
``crossings/deep_step.toml``, bench deep_step, ss_m40C_1v45, code 15, 20
mismatch samples with signoff's fixed seeds, reltol 1e-3, the extracted
core). The nominal
row comes from ``signoff sim signoff/kazmon.toml deep_step --corner
ss_m40C_1v45 --samples 0``. deep_step.high_after_step also counts a decision
whose latch instant falls just after the step starts, with the rail still at
1.8 V, so the column beside it, from ``benches/deep_step_decisions.py``, counts
only the high decisions taken with the rail below 1.5 V. Ready decisions are
those made with ``ready`` high after the step.

.. list-table::
   :header-rows: 1

   * - Sample
     - Assertion (ns)
     - Deassertions
     - High after the step
     - High below 1.5 V
     - Ready decisions
   * - nominal
     - 697.2
     - 0
     - 3
     - 3
     - 13
   * - 1
     - 697.3
     - 0
     - 1
     - 1
     - 3
   * - 2
     - 697.0
     - 0
     - 1
     - 1
     - 8
   * - 3
     - 697.1
     - 0
     - 3
     - 3
     - 16
   * - 4
     - 697.2
     - 0
     - 0
     - 0
     - 8
   * - 5
     - 697.1
     - 0
     - 1
     - 1
     - 12
   * - 6
     - 697.0
     - 0
     - 4
     - 4
     - 15
   * - 7
     - 496.9
     - 0
     - 2
     - 2
     - 15
   * - 8
     - 697.3
     - 0
     - 0
     - 0
     - 0
   * - 9
     - 697.3
     - 0
     - 4
     - 3
     - 12
   * - 10
     - 697.0
     - 0
     - 2
     - 2
     - 13
   * - 11
     - 697.0
     - 0
     - 1
     - 1
     - 9
   * - 12
     - 697.2
     - 0
     - 6
     - 5
     - 19
   * - 13
     - 697.0
     - 0
     - 3
     - 2
     - 16
   * - 14
     - 697.1
     - 1
     - 4
     - 4
     - 13
   * - 15
     - 697.1
     - 0
     - 2
     - 2
     - 12
   * - 16
     - 697.1
     - 0
     - 5
     - 5
     - 16
   * - 17
     - 697.3
     - 0
     - 0
     - 0
     - 7
   * - 18
     - 697.1
     - 0
     - 1
     - 1
     - 13
   * - 19
     - 697.1
     - 0
     - 0
     - 0
     - 9
   * - 20
     - 697.4
     - 0
     - 4
     - 3
     - 13

The response row is met by every sample (496.9 to 697.4 ns). Sample 7
asserted one cycle early, because ``ready`` was already low at the first clock
edge after the step. The hold row is missed by sample 14, whose flag cleared at
5252 ns after three high decisions in a row at 1.45 V, 275 mV below the code 15
threshold. High decisions at 1.45 V came in 16 of the 20 samples and in the
nominal run, 40 in the samples and 3 in the nominal run, so at this tolerance
a latch offset is not needed to clear the flag far below the threshold.

38 of the 40 high decisions, and the nominal run's 3, were not made at the
latch instant. The latch decided low, and ``dec`` rose 6.7 to 9.9 ns after
``phi_r`` rose, within 2.1 ns of ``latch`` falling. ``phi_a`` rises with
``phi_r``, so sample A follows the preamplifier's output back into unity
feedback while the StrongARM is still enabled and the SR latch's set path is
still open. At 1.45 V that output falls from about 0.3 V to about 0.05 V, and
just before ``latch`` fell B - A was +26 to +72 mV, the sign of a high
decision, so the StrongARM flipped and the SR latch took the new state. In the
other two (sample 16 at 4161 ns and sample 20 at 4562 ns) the StrongARM
decided high at the latch instant with B - A at -212 mV and -193 mV and
sample B near 0.05 V. The step and latch timing were read from
``build/deep_step/reltol_1e-3/decisions.txt``.

These flips, like the lost ``valid`` in the trip bench, depend on the
simulator's tolerance. ``make deep-step-mismatch RELTOL=1e-4`` gave, for every
one of the 20 samples, no deassertion, no high decision below 1.5 V and an
assertion after 697.07 to 697.31 ns, sample 7 included. deep_step.high_after_step
read 0 or 1 there, the 1 being the decision at the step instant. Sample 14's
deck from the reltol 1e-3 run (``run.sp`` in its run folder), repeated alone in
ngspice with reltol=1e-4 on its ``.option`` line and measured with ``python3
-m measure deep_step``, agreed (no deassertion, assertion after 697.2 ns). The
20 runs at reltol 1e-4 took 2,904 s of CPU, 135 to 163 s each.

So at reltol 1e-4 no latch offset among the 20 samples clears the flag or
gives a high decision at 1.45 V. At reltol 1e-3, the tolerance of
``signoff/kazmon.toml``, the StrongARM's state is overwritten in the step
between ``phi_r`` rising and ``latch`` falling, while sample A is open, often
enough to clear the flag far below the threshold in one sample out of 20.
``ready`` was high for part of the hold at 1.45 V in 19 of the 20 samples, so
such decisions count. The 20 runs at reltol 1e-3 took 1,393 s of CPU, 58 to
80 s each, and the nominal run 60 s.
