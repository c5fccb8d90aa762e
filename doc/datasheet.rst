Kazmon datasheet
================

Kazmon is a brown-out monitor for the 1.8 V analog rail of an optical-link
transceiver on SKY130. It runs from the rail that it watches and pulls
``brownout_n`` low when the rail falls below one of sixteen thresholds,
1.500 V + 15 mV x code, which you select with four static pins. While the
flag is asserted the threshold is 30 mV higher, so the flag clears only once
the rail has recovered past the hysteresis. The threshold needs no trim.

The rail and a 1.2 V reference are compared by charge on the two floating
gates of a PMOS pair, through a ratio of MIM capacitors. Each 5 MHz clock
cycle has a reset phase, in which the preamplifier is auto-zeroed in unity
feedback, and a compare phase, in which the plates move to the rail and the
reference. A StrongARM latch decides at the end of every compare phase, and
the sequencer asserts the flag after three low decisions in a row and clears
it after three high ones, so a single decision never moves the flag.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Domain
     - Description
   * - ``vdd``
     - supply
     - monitored rail
     - The rail that is monitored. It also supplies every block, the
       sequencer and the output driver.
   * - ``vss``
     - ground
     - ground
     - Ground of every block.
   * - ``vref``
     - input
     - analog, 1.2 V
     - Reference. It charges the reference plates of the array once every
       clock cycle.
   * - ``clk``
     - input
     - vio
     - 5 MHz clock. The rising edge starts the compare phase and registers
       the previous decision.
   * - ``rst_n``
     - input
     - vio
     - Asynchronous reset, active low. Low asserts the flag and clears the
       decision filter. Hold it low until the rail is above 1.1 V.
   * - ``code0`` to ``code3``
     - input
     - vdd
     - Static threshold select, ``code0`` the least significant bit. Tie each
       pin to ``vdd`` or ``vss``.
   * - ``brownout_n``
     - output
     - vdd
     - Flag, low while a brown-out is flagged. Its high level is the rail.

``vio`` is the digital domain that drives the clock and the reset. It is not
a pin of the monitor. The flag is active low because a low level stays valid
as the rail collapses, where a high level at the rail could no longer be read
by a 1.8 V domain.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Rail (``vdd``), normal range
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Rail on which the flag is held asserted
     - 1.1
     -
     -
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference (``vref``)
     -
     - 1.2
     -
     - V
   * - Source impedance of the reference
     -
     -
     - 1
     - kOhm
   * - Clock frequency
     -
     - 5
     -
     - MHz
   * - Clock duty cycle
     -
     - 50
     -
     - %
   * - High level of ``clk`` and ``rst_n`` (vio)
     - 1.62
     - 1.8
     - 1.98
     - V

The code pins are static while the monitor runs. The benches feed the rail
through 1 Ohm, the reference through 1 kOhm, the clock and the reset from vio
through 50 Ohm with 1 ns edges, and each code pin through 10 kOhm to ``vdd``
or ``vss``. ``brownout_n`` drives one sky130_fd_sc_hd__buf_1 on vio. The
figures below hold for those conditions, and the benches ran at these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Rail for the fixed-supply benches (V)
     - Temperature (C)
     - vio (V)
     - Resistors and capacitors
   * - tt_27C_1v80
     - tt
     - 1.80
     - 27
     - 1.80
     - typical
   * - ss_m40C_1v45
     - ss
     - 1.45
     - -40
     - 1.62
     - high
   * - ff_125C_1v98
     - ff
     - 1.98
     - 125
     - 1.98
     - low

Most benches set the rail themselves, because the rail is the monitored
input. The slow corner's 1.45 V lies below the normal range on purpose, so
that the bias and the comparator are shown to work down to the rail of the
step response.

Electrical characteristics
--------------------------

The tables below are written by ``make datasheet RUN=build/signoff/kazmon``
from the figures of a sign-off run, so every figure names the run that made
it. Run it again after each sign-off run.

.. include:: datasheet_characteristics.rst

Curves
------

The figures below are written by the same command from the waveforms of the
same run. Three records come from runs made outside CI and are kept beside
the datasheet. ``make trip-codes`` runs the trip bench at all sixteen codes
and the three corners and records the trip points in
``datasheet_trip_codes.csv``, ``make noise-estimate`` records the noise
estimate in ``datasheet_noise.csv``, and ``make vref-source`` records the
trip point against the reference's source impedance in
``datasheet_vref_source.csv``. Run them again when the design changes.
Without the first record the curve shows the sign-off run's codes 0, 8 and
15, without the second the noise row reads "not in this run", and without
the third the source impedance curve is left out.

The trip bench ramps the rail down at 10 mV/us and the monitor decides once
per 200 ns clock period, so its decisions lie 2 mV apart and a trip point is
resolved to 2 mV.

.. include:: datasheet_curves.rst

Application notes
-----------------

Reference input
~~~~~~~~~~~~~~~

The reference plates (100 units for the base, up to 15 more for the
code, two for the hysteresis) switch from ``vss`` to ``vref`` at the start of
every compare phase and back at its end. ``vref`` must deliver that charge
packet, which is at most 117 units of 5.45 fF at 1.2 V, about 0.77 pC a cycle
or 3.8 uA on average at 5 MHz (an estimate from the drawn unit at tt, not a
run). Between the packets the pin draws only leakage.

Every figure in this datasheet was simulated with 1 kOhm in series with an
ideal 1.2 V source and no capacitor at the pin. Keep your source impedance at
or below 1 kOhm. When the reference plates rise, their charge first comes
from the capacitance on the pin, so the pin dips by several hundred
millivolts and then recovers through the source impedance. The preamplifier
integrates the gate difference over the compare window, so any part of that
recovery that falls inside the window shifts the trip point down, and a pin
that dips long enough lets the bias plates pull ``fgf`` below ground, where
the reset switch's junction takes charge off the gate.

Scratch copies of the trip bench with the reference's series resistor as a
parameter show the effect (``signoff sim`` of the trip bench at tt_27C_1v80
and code 8, ``--samples 0``, the extracted core, on e69286a, 585 s of CPU for
the five runs):

.. list-table::
   :header-rows: 1

   * - Series resistor (kOhm)
     - Lowest ``vref`` pin (V)
     - ``vref`` pin as sample B is taken (V)
     - Lowest ``fgf`` (V)
     - Trip error (mV)
   * - 1
     - 0.865
     - 1.200
     - 0.418
     - -2.87
   * - 3
     - 0.651
     - 1.200
     - 0.410
     - -16.87
   * - 10
     - 0.495
     - 1.200
     - -0.183
     - below -25
   * - 30
     - 0.402
     - 1.162 to 1.166
     - -0.397
     - below -25
   * - 100
     - 0.355
     - 0.642 to 0.645
     - -0.382
     - below -25

The 1 kOhm run gives the sign-off run's figure. At 10 kOhm and above, no
decision was low on the ramp down to the threshold minus 25 mV, so the trip
point lies lower still. A decoupling capacitor at the pin would take the
packets, but then the average current flows through your source impedance
and drops a DC voltage across it, about 3.8 mV per kOhm at code 15, which
lowers every threshold by the same fraction. A small capacitor at the pin
moves the trip point as well: with 20 pF at the pin and 1 kOhm in series, the
trip error read -14.87 mV at tt_27C_1v80 and code 8, against -2.87 mV without
it, because the pin then recovers from each packet with a time constant of
about 20 ns
(``scripts/vref_source.py --corners tt_27C_1v80 --ohms 3000`` on 305ba5c).

The figures above come from the circuit whose preamplifier output was held
until the fourth delay step. The output is now held until the fifth, so the
reference plates settle before the preamplifier integrates. With that hold
the trip at code 8 reads (mV, ``make vref-source`` on e9fb276, with edits to
the README not yet committed):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 kOhm
     - 1 kOhm
     - 3 kOhm
     - 10 kOhm
   * - tt_27C_1v80
     - +1.22
     - -0.78
     - -0.78
     - -20.77
   * - ss_m40C_1v45
     - +3.26
     - +3.26
     - +3.26
     - below -25
   * - ff_125C_1v98
     - +1.19
     - +1.18
     - -2.81
     - below -25

A source of up to 3 kOhm therefore moves the trip point by at most 4 mV.
With 20 pF at the pin and 1 kOhm in series it reads -10.77 mV at tt, so do
not add a capacitor at the pin.
``make vref-source`` runs the trip bench at code 8 with 0.3, 1, 3 and
10 kOhm in series with the reference at the three corners, and once with
1 kOhm and 20 pF from the pin to ``vss`` at tt_27C_1v80. The figures in the
table and the curve under Reference source impedance come from its record.

Code pins
~~~~~~~~~

Tie each code pin to ``vdd`` or ``vss`` of the monitored rail. The code gates
are kit cells supplied by the rail, so a pin held high from another supply
would sit above their supply once the rail sags.

Change the code only while ``rst_n`` is low. Each code bit enables its plate
group only during the compare phase, so a pin that changes during a compare
phase moves a code plate under a floating gate, and that decision is taken
against neither threshold. A new code also moves the threshold by up to
225 mV at once, while the filter still holds decisions and the hysteresis
state of the old threshold. With ``rst_n`` low the flag is asserted and the
filter starts again from reset, so the flag clears only after three high
decisions at the new threshold. No bench changes the code while the monitor
runs.

Clock
~~~~~

Drive ``clk`` at 5 MHz with a 50 % duty cycle from vio. The rising edge
releases the gates and starts the compare phase, and the falling edge ends it
and starts the reset phase. The sequencer times the plate phases from each
edge with five delay steps, whose intervals the phase timing table gives.
The steps must end well within each half period, because the compare phase
holds the integration window that the latch decides on and the reset phase
must leave the preamplifier settled in unity feedback. A duty cycle far from
50 % shortens one of the two. Only 5 MHz and 50 % were run.

The clock enters a kit buffer supplied by the rail, which squares its edges
for the delay line and the decision register. The benches drive 1 ns edges
through 50 Ohm, and slower edges were not run.

If the clock stops, no decision is taken and the flag keeps its last state,
so the monitor no longer reports a brown-out. Pull ``rst_n`` low to assert the
flag while the clock is stopped. A clock stopped high leaves the gates
floating in the compare phase, and the first decisions after a restart may
be wrong, which the three-in-a-row filter keeps from the flag. A stopped clock
was not run.

Power-up and collapse
~~~~~~~~~~~~~~~~~~~~~

``rst_n`` low asserts the flag. Hold it low until the rail is above 1.1 V,
also where vio comes up before the monitored rail. On a lower rail the
sequencer's flip-flops do not hold their reset state, and the flag can settle
clear and then read clear below the threshold for up to three clock cycles.
While the bias is starting, ``ready`` is low and the sequencer counts every
decision as low, so after ``rst_n`` rises on a rail above 1.1 V the flag stays
asserted until ``ready`` has risen and three high decisions have followed. The
function bench releases ``rst_n`` with the rail at 1.8 V, and its table gives
the times at each corner.

As the rail collapses, ``ready`` falls where the input pair can no longer
conduct, and every later decision counts as low again. The flag therefore
stays asserted down to 1.1 V, as the collapse bench's table shows with the
rail at which ``ready`` fell. The flag's low level needs no supply headroom,
so ``brownout_n`` reads low in the vio domain throughout. Rails below 1.1 V
were not run.

Peak rail current
~~~~~~~~~~~~~~~~~

The mean supply current is given in the characteristics, and its share for
each block in the supply current table. Most of the plate switching happens
within a few nanoseconds after each clock edge, when the plate drivers charge
the rail plates (rising edge) and the bias plates (falling edge) of the array.
The peak table gives the rail current there and the block that draws most of
it.

The benches feed the rail from an ideal source through 1 Ohm, so these peaks
are the monitor's own draw. The preamplifier's output is held while the
plates switch, and it integrates the gate difference only after the hold,
when the edges' current has settled in the benches. A supply path with more impedance or inductance than
1 Ohm was not run. Place the monitor's ``vdd`` close to the rail's
decoupling so that the edges do not disturb the rail that you monitor.

Ripple
~~~~~~

The ripple immunity row counts false trips on a 1.70 V rail with 60 mV peak
to peak at 20.3 MHz and code 7. Ripple at other frequencies and amplitudes, including
exact multiples of the clock, is swept on the real-number model, whose map
is given under Curves.
