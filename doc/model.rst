Real-number model
=================

``model/kazmon_model.sv`` is a SystemVerilog model of the monitor in real
numbers. It wraps the real sequencer, ``rtl/kazmon_seq.sv`` (instance
``u_seq``), and replaces the analog blocks by the equations of one
auto-zeroed compare per clock cycle. The sequencer's phases clock the model's
front end exactly as they clock the switch block on silicon, so the model keeps
the three-in-a-row filter, the hysteresis and the timing of every decision.
Every parameter comes from short block simulations at the same corner, and
none from the whole-circuit trip bench that the model is compared with.

Ports
-----

==============  =========  =================================================
Port            Direction  Description
==============  =========  =================================================
``clk``         input      5 MHz clock
``rst_n``       input      Low resets the sequencer and asserts the flag
``code``        input      4-bit threshold select, 1.500 V + 15 mV x code
``vdd``         input      Rail in volts (``real``), also the model's supply
``vref``        input      Reference in volts (``real``)
``brownout_n``  output     Low while the flag is asserted
==============  =========  =================================================

Compile the model with the sequencer and its cells in this order, with Icarus 13:

.. code-block:: sh

   iverilog -g2012 -o kazmon.vvp model/kazmon_cells.sv rtl/kazmon_seq.sv \
       model/kazmon_model.sv your_testbench.sv

``model/kazmon_cells.sv`` holds one small module for each kit cell that the
sequencer instantiates, written from the cell's logic function with the kit's
port names. Every cell switches in zero time. The model stands in for
kazmon_delay with five steps of ``t_no`` each between ``start`` and the taps,
so the phases keep the order and the non-overlap that the delay line gives
them. A testbench
may ``force`` ``u_seq.ready``, ``u_seq.valid`` or ``u_seq.dec``.

How the model computes a decision
---------------------------------

While ``phi_r`` is high the gates are tied, and the model's gate difference
is zero. When ``phi_r`` falls the model notes the rail, because the bias plates
were charged to it. From then on the difference of the two gates,
``fgr - fgf``, is

.. code-block:: text

   difference = k_rail x V(prail) - k_reference x V(pref) - sum(k_code_i x V(pc_i))
                - k_hysteresis x V(phys) + k_bias x (V(pbp) - rail at release) + offset

where each plate is at vss in reset and moves with its phase: ``prail`` to the
rail and ``pref`` to ``vref`` while ``phi_c`` is high, each code plate to
``vref`` while its ``en_c`` is high, ``phys`` to ``vref`` while ``en_hys`` is
high, and ``pbp`` from the rail to vss while ``phi_cb`` is high. The rail
plates follow the rail through the whole compare phase, so ripple reaches the
gates directly.

The preamplifier's output is held from ``phi_h`` rising, and sample A is taken
when ``phi_a`` falls. Once ``phi_h`` falls the output follows one pole with DC
gain ``gain`` and time constant ``tau`` driven by the gate difference, until
sample B is taken when ``phi_b`` falls. On the rising edge of ``latch`` the
model sets ``dec`` high if B is above A and sets ``valid``, and ``clr`` clears
``valid`` again. ``ready`` is high while the rail is at or above ``v_ready``.
The sequencer registers ``dec & valid & ready`` on the next rising clock edge.

The model leaves out noise, mismatch, supply current and the IR drop of the
rail's 1 Ohm source, and it takes ``ready`` as an instant function of the rail.

Parameters
----------

Each parameter has a default in ``model/kazmon_model.sv`` from the tt block
runs at code 8, so the model runs with no arguments. To run it at another corner, give the values as plusargs to
``vvp``, for example ``+k_rail=0.34895 +t_no=5.875``. The command benches do
this with the values of their own block runs.

The table gives the values of the block runs at code 8 of each corner
(``signoff sim signoff/kazmon.toml model --corner CORNER``, the extracted core
with the other blocks as schematics). The offset is also given at the rail,
as the offset over ``k_rail``. Give ``offset`` in volts as a plusarg.

================  =====  ===============  ================  ================  ================
Parameter         Unit   Block run        tt, 27 C          ss, -40 C         ff, 125 C
================  =====  ===============  ================  ================  ================
``k_rail``        V/V    front end        0.34038           0.34895           0.32791
``k_reference``   V/V    front end        0.42531           0.43343           0.40935
``k_code0``       V/V    front end        0.0042812         0.0043546         0.0041317
``k_code1``       V/V    front end        0.0085246         0.0087505         0.0082095
``k_code2``       V/V    front end        0.017044          0.017496          0.016420
``k_code3``       V/V    front end        0.034104          0.034942          0.032851
``k_hysteresis``  V/V    front end        0.0085118         0.0085333         0.0082620
``k_bias``        V/V    front end        0.00023           0.00212           0.00061
``offset``        mV     front end,       0.75              0.46              0.94
                         latch
Offset at rail    mV                      2.21              1.31              2.86
``gain``          V/V    front end        34.6              37.8              56.5
``tau``           ns     front end        344               504               401
``v_ready``       V      ready            1.238             1.413             1.115
``t_no``          ns     delay            4.20              5.88              3.08
================  =====  ===============  ================  ================  ================

The block runs are these. Each starts in transient from its operating point,
and every phase comes from a PWL source through 50 Ohm and a kit ``buf_2`` on
the rail, so it has real edges.

=========  =====================================  ===================================================
Run        Blocks                                 What it gives
=========  =====================================  ===================================================
delay      ``kazmon_seq`` with ``kazmon_delay``   ``t_no``, a quarter of the time from the clock pin
                                                  to ``k4`` rising (and the falling step, for the
                                                  record)
front end  ``kazmon_bias``, the extracted         The plate coefficients, the preamplifier's gain and
           ``kazmon_core``, ``kazmon_ota``,       time constant, and the offsets of the gates and of
           ``kazmon_switches``, ``kazmon_latch``  the output
latch      ``kazmon_switches``, ``kazmon_latch``  The difference of B and A at which the StrongARM
                                                  turns high
ready      ``kazmon_bias``                        The rail at which ``ready`` falls below half the
                                                  rail on a 0.1 V/us fall
=========  =====================================  ===================================================

The front-end run holds the rail at the threshold of the bench's code and runs
nine compare cycles with the phases of the sequencer. Where the gates turn out
to balance more than 5 mV from the threshold (a code fault, never the design),
it runs a second time with the rail at that balance, so that the preamplifier
is fitted in its linear range. The cycles are these:

#. The gates are released with no plate moving, which gives the offset of the
   reset switches' release.
#. The rail is 20 mV above and then 20 mV below the threshold. The slope of
   the gate difference gives ``k_rail - k_bias``, and the change of B - A with
   the gate difference gives the preamplifier's gain over the compare window.
#. The rail steps up by 20 mV halfway through the compare phase, after every
   plate has settled, which gives ``k_rail`` alone.
#. Each code bit in turn is set where the code has it clear, or cleared where
   it is set, which gives that bit's coefficient.
#. The hysteresis plates move, which gives ``k_hysteresis``.

``k_reference`` is what the balance of the rail's two cycles leaves once the
code bits are taken off. The preamplifier's time constant comes from the
ratio of its output's rise at the end of the window to its rise halfway
through. A ratio of 2 or more is taken as an integrator (a pole 100 windows
long). The gate offset is the release offset plus the output's offset at
balance less the latch threshold, both referred back to the gates through the
gain over the window, so the model decides where the block runs' front end
and latch would.

The latch run holds sample A at the output level of the front-end run and
steps the output by -9 mV to +3 mV before B is taken, in 1 mV steps. Inputs
within about 1 mV of the threshold can decide either way in a transient, so
the threshold is the middle of the band between the highest input that decided
low and the lowest that decided high. A band wider than 2 mV fails the run.

Every block run prints its CPU time. A run whose ``ready`` is below half the
rail, whose ``vaz`` lies outside 0.05 V to 0.9 V, whose operating point fell
back to a transient one, or whose measure failed makes the bench exit non-zero.

Benches
-------

Two command benches in ``signoff/kazmon.toml`` run the model, and both list
every block that their block runs simulate in ``cell``.

``model`` (``python3 -m model.bench``) holds the row model_agreement. It runs
the block runs at the bench's code, then the model on the trip bench's ramp
(the clear at the threshold plus 80 mV, the jump to the threshold plus 22 mV
and the fall at 10 mV/us), then the trip bench's own deck through the same
header and netlist, measured as ``python3 -m measure trip`` measures it. It
prints ``model_trip_v``, ``transistor_trip_v`` and ``trip_delta_mv``, the
model's trip point less the transistors'.

``model_ripple`` (``python3 -m model.bench ripple``) holds the row
model_ripple. It runs the same block runs at code 7, with the delay line on
the 1.70 V rail, clears the flag at 1.80 V for 1 us, and then counts the flag's
assertions over 10,000 decisions on a 1.70 V rail with 60 mVpp at 20.3 MHz. A
flag that is still asserted when the count starts counts as one assertion. It
prints ``false_trips``.

To run one yourself:

.. code-block:: sh

   signoff sim signoff/kazmon.toml model --corner tt_27C_1v80 --at code=8 --out build/model_tt
   signoff sim signoff/kazmon.toml model_ripple --corner ss_m40C_1v45 --out build/ripple_ss

Results
-------

Every figure below comes from ``signoff sim signoff/kazmon.toml model --corner
CORNER --out DIR -j 3`` and ``signoff sim signoff/kazmon.toml model_ripple
-j 3`` with up to three runs sharing the machine. The circuit's netlists are
those of commit e69286a.
The block runs simulate the extracted core, and the transistor run is the trip
bench's deck on the same netlist (the extracted core with the other blocks as
schematics). The CPU times are ngspice's and Icarus's own, summed over the
four block runs.

======  ====  ===============  ===============  ==========  ===========  ===========
Corner  Code  Model trip (V)   Transistor       Model less  Block runs   Transistor
                               trip (V)         transistor  CPU (s)      run CPU (s)
                                                (mV)
======  ====  ===============  ===============  ==========  ===========  ===========
tt      0     1.49744          1.49720          +0.25       21.6         88.6
tt      8     1.61745          1.61713          +0.33       24.1         87.7
tt      15    1.72046          1.72205          -1.59       22.9         86.4
ss      0     1.49742          1.49925          -1.83       23.3         88.4
ss      8     1.61744          1.61721          +0.22       24.9         95.6
ss      15    1.72245          1.72216          +0.29       23.2         97.0
ff      0     1.49746          1.49712          +0.34       19.9         83.1
ff      8     1.61746          1.61705          +0.42       20.3         82.7
ff      15    1.72247          1.72198          +0.49       20.8         83.0
======  ====  ===============  ===============  ==========  ===========  ===========

Every figure meets the row model_agreement (within 5 mV). The model's run
took 0.1 s of CPU in Icarus each time. Both trip points are read at the
decisions of the ramp, which are 2 mV apart. Where the model and the
transistors pick the same decision, the model reads 0.2 to 0.5 mV higher,
because the trip bench reads the rail at the pin after its 1 Ohm source
resistor and the model has no supply current. At tt, code 15 and at ss,
code 0 the model's threshold lies within about 0.5 mV of a decision's rail,
and its first low decision is the next one, 2 mV lower.

======  ===============  ===========  ===========
Corner  ``false_trips``  Block runs   Model run
                         CPU (s)      CPU (s)
======  ===============  ===========  ===========
tt      0                22.2         12.4
ss      0                22.2         12.3
ff      0                21.6         11.9
======  ===============  ===========  ===========

The row model_ripple is met at every corner. The model runs 10,000 decisions
in about 12 s of CPU in Icarus.

Ripple map
----------

``make ripple-map`` runs the model_ripple bench at the three corners, takes
each corner's parameters from its block runs, and sweeps the model over ripple
frequency, phase and amplitude on a 1.70 V and a 1.62 V rail at code 7. It
writes the false-trip boundary to the ripple map document,
``doc/ripple_map.rst``, with a plot of the tt boundary. The sweep runs outside
CI and takes a few minutes of CPU. ``python3 -m model.ripple_map`` with no
argument sweeps the model's own tt defaults instead.

Planted fault
-------------

The fault ``code3_switch_on_code2_enable`` (``tests/faults/``, a [[fault]]
entry aimed at the row model_ripple) drives the gates of the code-3 plate
driver from code bit 2's enable. The front-end run then sees the eight code-3
units move with bit 2, so the model's ``k_code2`` takes the weight of twelve
units and ``k_code3`` none. At code 7 the gates balance about 120 mV above the
threshold, so the front end runs a second time there, and the flag asserts as
soon as the rail falls from 1.80 V to 1.70 V and stays asserted.

==================  ===============  ===============
Figure at code 7    Design           With the fault
==================  ===============  ===============
``k_code2`` at tt   0.01706          0.05123
``k_code3`` at tt   0.03407          -0.00016
Balance at tt (V)   1.605            1.7256
Balance at ss (V)   1.605            1.7251
Balance at ff (V)   1.605            1.7267
``false_trips``     0, 0, 0          1, 1, 1
==================  ===============  ===============

The last row gives tt, ss and ff. The figures with the fault come from
``signoff run signoff/kazmon.toml --only =spec --items=model_ripple`` in a
copy of the project with the patch applied, which is the run that signoff's
fault check makes in its own copy. The balance of the design is the
threshold, where the front end runs when the gates balance within 5 mV of it.
