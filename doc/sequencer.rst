Sequencer logic
===============

The sequencer's RTL (``rtl/kazmon_seq.sv``) is checked in Icarus around the
real-number model, and it goes through the kit's stock OpenROAD flow. Both run
as command benches of ``signoff/kazmon.toml`` at one corner, because no process
corner changes them: ``logic`` prints the testbench's failed checks and the
reset test's unknown outputs, and ``flow`` prints the route violations and the
worst slack. ``make logic`` and ``make flow`` run the same scripts outside
``signoff``.

Testbench
---------

``tb/kazmon_seq_tb.sv`` instantiates the model, whose sequencer is
``rtl/kazmon_seq.sv`` on the model's own cells and its default delay step.
In every clock cycle it checks that each phase rises and falls exactly once,
that the edges come in the order of the phase table (Kazmon, Timing) with at least
1 ns between edges that the table separates by a step, and that no two
phases overlap that must not (phi_r with phi_c, phi_a with phi_b, latch
with a sample phase or with clr, phi_h with phi_r).
It also checks that phi_cb and the code and hysteresis enables stay inside
phi_c, that phi_g stays inside phi_r, and that clr and phi_b follow the clock
level.

The rail is driven through the model for the filter: a clear after exactly
three decisions on a 1.80 V rail, a dip to 1.50 V for two decisions that must
not move the flag, a step to 1.50 V that asserts it on the third decision,
and ramps at 10 mV/us up through the threshold plus its hysteresis and down
through the threshold. rst_n is pulled low in each clock phase and must
assert the flag at once. With high decisions on the rail, ready and then
valid are forced low, and the flag must assert on the third decision and stay
asserted. Forced patterns on dec then show that two equal decisions never
move the flag, the third does, and an interrupted run starts again.

``tb/kazmon_seq_reset.sv`` runs the RTL on the kit's own Verilog models
(``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog``, read in place, with
``FUNCTIONAL`` and a unit delay), drives every input with a known level, holds
rst_n low for five cycles and releases it, and counts the outputs that were x
or z at any of eight samples.

Flow
----

``flow/run_flow.py`` runs the stock flow (``make -f $FLOW_HOME/Makefile``) with
``flow/config.mk`` and ``flow/kazmon_seq.sdc`` in ``build/flow``, or in the bench's
own folder under ``signoff``, and then times ``6_final.odb`` with its extracted
SPEF in OpenROAD at both corners (``flow/final_sta.tcl``). It fails on any
failed step, a missing report, a count that the route report and its log
disagree on, a kept cell that the flow removed or resized, or a supply pin
left open.

=================  ======================================================================
Setting            Value
=================  ======================================================================
Slow corner        sky130_fd_sc_hd__ss_n40C_1v44
Fast corner        sky130_fd_sc_hd__ff_100C_1v95
Derate             5 % early and late, cells and wires
Clock              clk, 200 ns
dec, valid, ready  0 to 25 ns after the falling clock edge, registered at the rising edge
start              4 fF (the first step's switch gates and wire)
k1 to k5           driven by an inv_1 (kazmon_delay's squarers)
Phase outputs      6 to 28 fF (switch gates and wire)
Hold slack margin  0.2 ns
=================  ======================================================================

The kit has no Liberty at 1.45 V and -40 C or at 1.98 V and 125 C, so the
slow corner is the nearest one below 1.45 V and the fast corner the nearest
one to 125 C. Every cell that the RTL names is marked dont_touch after
synthesis, no port is buffered, and no clock tree is
built, because the three flip-flops hang on the kept clock buffer with a skew
of under 10 ps. The run took 75 s of wall time and 85 s of CPU at
``NUM_CORES=2``.

Only the three flip-flops are timed. The outputs have no capture register,
so the order of the phases is checked by the testbench and by the
transistor benches, and the 20 output pins are reported as unconstrained.
code is static and rst_n is released once at start-up, on a rail above 1.1 V,
so neither carries a budget and the flip-flops' recovery and removal are not
timed. The delay line's slow edges are inside kazmon_delay, so no pin of the
sequencer exceeds its slew or load limit (``make flow`` on 2b478cd).

The bench does not run the flow's DRC. The flow's own KLayout deck found no
violation in the GDS of the run above (`make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/f1/spec/flow/tt_27C_1v80/flow
drc`).
