Latch edge and deep step runs
=============================

The StrongARM latch decides on the rising edge of ``latch``, when k1 falls one
delay step after the falling clock edge, and returns to reset on its falling
edge, when k4 falls one step after ``phi_r`` rises (``latch = k4 & !k1`` in the
sequencer). By then the SR latch holds ``dec`` and ``valid`` and the
preamplifier is in unity feedback, so the reset's kickback should be
auto-zeroed before the gates are released. The runs below test that the trip
point does not depend on where that falling edge lands, and that no latch
offset can clear the flag after a step far below the threshold. Both run
outside CI from configurations in ``crossings/``.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Output
   * - ``make latch-edge``
     - trip at code 8, latch edge nominal, 1 ns late and 1 ns early, at the three signoff corners
     - ``build/latch_edge/compare.txt``
   * - ``make deep-step-mismatch``
     - deep_step at code 15 with 20 mismatch samples at ss_m40C_1v45
     - ``build/deep_step/runs.txt``

Moving the latch edge
---------------------

``benches/latch_edge_netlist.py`` writes three copies of the sequencer's
netlist into ``build/latch_edge``. The nominal copy is the synthesised netlist
unchanged. In the other two, the latch gate (``u_latch``, an and2b_2) takes
its k4 input through a lossless line (ngspice's LTRA model) between two
unity-gain controlled sources, so k4 itself keeps its load and the product
netlist is not touched. k4 rises while k1 holds ``latch`` low, so delaying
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
-----------

These figures come from ``make latch-edge`` (configuration
``crossings/latch_edge.toml``, bench trip, code 8, ``--samples 0``, the
extracted core). The error is the trip point minus 1.620 V.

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
(less than 1 mV each way) is met at tt and missed at ss both ways and at ff
for the late edge.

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
     - every decision follows the sign of B - A

In the nominal run at ss, ``valid`` set 1 ns after ``latch`` rose, as in every
other cycle, and then fell to 0 V together with ``latch`` at the falling edge,
long after k1 fell, so ``clr`` was low. The decision was therefore counted as low, 10 mV above
the threshold, and gave the +10.02 mV that misses the stretch target of the
trip error row (-10 to 10 mV) at ss_m40C_1v45, code 8. At ff the nominal and
early runs counted low at B - A = -3.05 mV and the late run high at -3.15 mV,
so at ff the latch's own offset at that instant is about -3 mV of B - A
(about 0.4 mV at the rail), and the two runs differ by one decision.

The ss runs show the latch block failing. Its falling edge can drop a
resolved decision (``valid`` lost), and near the trip its decision at ss
disagrees with B - A by up to 6.4 mV, about 2 mV at the rail. Which cycles go
wrong changes with the latch edge, so the trip point moves by up to 10.8 mV.
The nine runs took 819 s of CPU, 63 to 69 s for each nominal run and 85 to
118 s for each run with a line, whose delayed edges about double the time
points.
