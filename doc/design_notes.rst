Design notes
============

Each failure met while the blocks were designed is kept here with its cause and
the fix now in the design. Figures come from ngspice runs of the block named,
with the kit's models at the corner given.

Bias
----

No model for very long devices
   A pfet_01v8 or nfet_01v8 longer than 20 um has no model bin ("could not find
   a valid modelname"). Every device in ``kazmon_bias`` is 20 um long or less.

Widened copies do not scale
   A w=3 l=1 NMOS carried 4.2 uA where three w=1 units carry 2.9 uA at ss,
   -40 C (narrow-width effect), and vaz then moved only 0.5 V per volt of
   rail. Every copy of a unit is now a repeated instance of it.

ready stayed high down to 1.1 V at ss
   The beta multiplier lost headroom below about 1.25 V, so the half-current
   reference shrank together with the replica. The multiplier's PMOS mirror is
   now w=100 l=1, which keeps the reference at 80 % or more at 1.1 V, and the
   replica carries a resistor handicap.

ready locked low after power-up
   The long NMOS devices meant for ready's hysteresis carried 0.17 to 0.47 of a
   unit instead of 1/L, which gave 110 to 160 mV of rail hysteresis. Two
   w=0.5 l=20 devices in series (about 0.03 of the reference) now give 37 to
   48 mV.

Operating point lost at ss, -40 C
   The kit's nfet_01v8 at w=0.42 l=20 returns NaN at zero Vds there, and the
   transient operating point failed. The device is w=0.5.

Start-up pull-up drew current
   The start-up pull-up drew 0.54 uA at tt and 0.83 uA at ff for good. It is
   now a stack of four l=20 PMOS devices, 0.13 uA at tt.

Core, OTA and switches
----------------------

Phase margin lost at ss
   The hold switch was a transmission gate that sat at 0.67 V at ss, -40 C and
   1.45 V, where both of its devices are off, and the unity-gain frequency fell
   to 1.5 MHz. It is an NMOS switch whose body is tied to the Miller node
   (an isolated p-well in layout).

Charge from the hold switch
   The output stepped about 11 mV at each hold edge, 4.4 mV at the rail. A
   half-size shorted dummy on the hold switch brings this to about 0.5 mV.

Gates below ground at the end of compare
   The falling input plates dragged the bias plates through their series
   resistor, and the gates fell to -0.41 V. The bias-plate driver is now
   asymmetric: a strong PMOS pull-up and a resistive pull-down of about 4 ns,
   so the bias plates are back up within t_no, before the input plates fall.

fgf below ground at ss
   The reference plates' pull-ups from vref were weak, made worse by body
   effect with their well at vdd, and fgf fell to -0.45 V at ss. Their wells
   are tied to vref and the pull-ups are 56 um wide.

Offset grew with vaz
   The gates' common-mode swing of about 0.6 V while the plates switch pulled
   the pair's drains down, and the starved mirror had not recovered when the
   hold ended (+5.6 mV at the rail at ss and 1.5 V). The drains are clamped
   during the hold to a replica-diode level, which brings this to +0.95 mV.

Phase margin of 63 degrees at ss, cap low, and ff
   The nulling resistor was raised from l=8 to l=12 um, which gives at least
   65.7 degrees at every corner with cap high and low.

Latch and sequencer
-------------------

StrongARM did not resolve at ss
   With its input pair at l=0.5 um the StrongARM never resolved at ss and
   1.45 V for inputs at 0.5 V or above. The pair is now l=0.18 um at the same
   area, and a 1 mV input resolves in 2.7 ns there.

Leakage at ff, 125 C
   The latch logic's pfets at l=0.15 um leaked about 0.2 uA per um, 1.0 uA in
   all. At l=0.18 um the idle current is 78 nA.

valid set after the window
   A comparator still resolving when ``latch`` fell could set ``valid`` during
   the reset. The decode is gated with ``latch``.

A delay cell fails the model check at ss
   The pfet_01v8_hvt (w=0.42, l=0.5) inside sky130_fd_sc_hd__dlygate4sd3_1
   fails the model's parameter check at the ss corner, which stops ngspice.
   The delay line uses sky130_fd_sc_hd__clkdlybuf4s50_1.

Liberty delays longer than ngspice's
   The line was first sized from the Liberty tables, but the cells ran faster
   in ngspice: seven cells gave 2.4 ns at tt instead of 3.5 ns.

Whole circuit
-------------

Figures in this section come from ``signoff sim signoff/kazmon.toml BENCH
--corner CORNER`` runs of the testbench and corner named, on the schematic.

Whole-circuit transient too slow
   With a 70-cell delay line (a 15 ns sample A delay and 10-cell steps) the
   whole monitor cost 38 s of CPU per simulated microsecond at tt and 1.8 V,
   and the sign-off run would have taken over two hours on 8 cores. The delay
   line switches twice a cycle and dominates. Sample A now opens with the
   plates, which is allowed because the OTA output is held from ``k1`` to
   ``k4``, and the line is four steps of six cells. This leaves t_no at about
   1.3 ns at ff and 1.6 ns at tt, short of the 2 ns that the architecture plan
   asks for, which is a deliberate trade against simulation time. The
   remaining cost is given in the README.

Flag set with its input low
   With the trapezoidal method and a 2 ns step limit, the flag flip-flop
   (sky130_fd_sc_hd__dfstp_1, whose kit netlist has no junction capacitance
   on its internal nodes) changed state at a clock edge with its D input low.
   The same run with Gear integration, or with a 0.5 ns step limit, kept the
   flag clear. Gear integration with ``trtol=20`` cost about the same as the
   trapezoidal run but left the flag stuck asserted in the function bench, so
   the benches run with Gear integration at the default ``trtol``, which costs
   about twice the trapezoidal run.

ready rises late after power-up
   ``ready`` rises about 1.3 us after the rail reaches 1.8 V at tt, so the flag
   cannot clear before about 2.7 us. Every bench held its clearing level until
   3.5 us.

Flag still asserted at the start of the ramp at ss
   In the trip bench at ss, -40 C and code 0, where the clearing level is
   1.58 V, ``ready`` rose at 3.1 us and the flag cleared at 3.65 us, after the
   ramp had started at 3.5 us. The figure was voided, as it must be. The trip,
   hysteresis and collapse benches now hold the clearing level until 4.3 us.

Function checkpoint before the flag could clear at ss
   The function bench expected the flag clear from 3.3 us. At ss, -40 C,
   ``ready`` rose at 2.95 us and the flag cleared at 3.45 us, so every code
   counted one error. The bench now holds 1.8 V until 4.4 us and checks the
   clear flag from 4.0 us, and each later event moves by the same 0.8 us.

ready low for 2.2 us after a deep step at ss
   In ``deep_step`` at ss, -40 C and code 15, ``ready`` fell 170 ns after the
   rail stepped from 1.805 V to 1.45 V and rose again 2.2 us later, while vaz
   settled from 0.53 V to 0.25 V. The bias nodes follow a step of the rail
   slowly. The flag asserted through ``ready`` first, which is the safe
   direction, and the bench holds 1.45 V for 5 us so that 13 decisions are
   taken with ``ready`` high. With ``ready`` high, sample A was 0.25 V and
   sample B 0.02 V, so the latch offset cannot decide.


Crossings and review benches
----------------------------

Figures in this section come from ``make crossings-blocks`` (configuration
``crossings/kazmon.toml``) and ``make review`` (configuration
``crossings/review.toml``), on the schematic.

Sample A taken on the hold edge
   The kickback bench at the signoff corners flips 1.4 to 2.1 mV from zero at
   the rail, against 1 mV, while the latch's share is at most 0.24 mV. At tt
   with no input, the hold edge lifts out by about 2.5 mV just as sample A
   opens 1.5 ns later, and out then settles 2.3 mV below its reset level for
   the compare phase, so B - A is -5.5 mV at the latch edge. Not fixed yet.
   Opening sample A later within the hold, once out has settled from the hold
   edge, is a change of the sequencer's phases, which are being reworked.

Trip noise above its budget
   The noise bench estimates 0.74 to 1.15 mV rms at the rail, against 0.3 mV
   in the error budget. Almost all of it is the OTA's noise over its 9 to
   22 MHz unity-feedback bandwidth, frozen on the gates at the end of reset.
   Not fixed yet. A narrower reset loop or a larger pair gm would lower it.

Phase margin at 1.1 V
   At tt_27C_1v10 the OTA's tail has 90 mV of Vsd and is in triode, and the
   phase margin is 40 degrees. ``ready`` is low there, so no decision is used,
   and the stability row is not applied below 1.45 V.

Drawn core
----------

Extra pair devices in LVS
   The first ``signoff run signoff/kazmon_core.toml --only drc,lvs`` found four
   pfet_01v8 in the layout against two in the schematic. The script took every
   diffusion between two fingers of the same side as a drain, which also put
   ``d2`` on the source between two neighbouring B pairs of the ABBA pattern.
   Only the diffusion inside a finger pair is a drain now.

via2 too close to capm in Magic
   The same run gave 788 errors of capm.8 in Magic, none in KLayout. Magic
   checks the via2 contact as the cut grown by its met2 enclosure, so a cut
   0.11 um from capm is 0.07 um from it there. The via2 now sits 0.15 um from
   capm, still inside the bottom plate.

Notch in the plate jog
   The same run found met2 spacing errors between each jog's landing pad and
   the via2 bar of its own unit (0.07 um). The jog is now as wide as its pad.

No n-tap within 15 um of the middle fingers
   The same run gave LU.3 in Magic for 27 fingers with a tap at one end of a
   37 um row. The well tap now runs along the whole row, above the tail bus.

Layout shift of the trip
   The first full ``signoff run signoff/kazmon_core.toml`` gave 1.22 mV at tt,
   code 8 against 0.14 mV on the schematic. The extracted couplings showed about
   0.7 fF more from fgr to pbp than to prail, from the bias group's track at
   the plate's edge, where the straps cross the row gaps. The bias and input
   groups now take tracks mirrored about the plate centre. The fgr gate also
   saw 13.3 fF to tail against 6.6 fF on fgf, because only the fgr poly bus lay
   in the n-well and under the tail strips. The well now covers both gate buses,
   and the drain and tail buses run over the row, so no strip crosses a gate
   bus (12.3 fF against 10.5 fF). With these changes the figure is 0.90 mV at
   tt, code 8.

Loaded delay steps cost more than the delay cells
   Each of the four delay steps was rebuilt as one slow edge: one
   sky130_fd_sc_hd__o311ai_0 cell, whose three-device stacks make it the
   weakest kit driver, loading the inputs of 20 kept nand4_1 cells (D low, so
   their outputs never switch) and squared by a nor3_1. The trip bench at tt
   and code 8, still with its power-up start, then needed 14,766 time points
   instead of 26,847, but took 277 s of CPU instead of 231 s, and t_no fell
   from 2.94 ns to 2.50 ns. A kit gate input gives at most about 1 fF per
   transistor, and the o311ai_0 needs about 150 fF for a 3 ns step, so the line
   grew from 192 to about 700 transistors, and every time point of the whole
   circuit costs in proportion to its transistors. The delay cells give the
   most delay per transistor of any kit cell that ngspice can run at ss (about
   0.46 ns for eight). One capacitor per step outside the sequencer gives the
   slow edge for one cheap device instead (see the next note but two).

   Any other line must keep the shortest intervals that the trip bench prints
   at code 8 with the 24 cells at tt_27C_1v80, ss_m40C_1v45 and ff_125C_1v98,
   each between the 50 % crossings of the rail
   (``signoff sim signoff/kazmon.toml trip --samples 0 --at code=8``, the
   schematic, starting from the operating point):

   ==============================================  =====  =====  =====
   Interval (ns)                                   tt     ss     ff
   ==============================================  =====  =====  =====
   phi_r falls to phi_c rises (t_float_ns)         6.03   7.71   5.02
   phi_h rises to phi_c rises (t_held_ns)          3.04   3.88   2.53
   phi_c rises to phi_cb rises (t_no_ns)           2.95   3.74   2.46
   phi_b falls to phi_cb falls (t_sample_ns)       2.44   2.98   2.20
   phi_cb falls to phi_c falls (t_no_fall_ns)      2.49   3.09   2.18
   phi_c falls to phi_r rises (t_reset_ns)         2.49   3.08   2.16
   prail rises to pbp falls (plates_up_ns)         4.48   5.70   3.66
   pbp rises to prail falls (plates_down_ns)       2.54   3.11   2.24
   ==============================================  =====  =====  =====

   The lowest gate levels in the same runs were 0.399 V (fgr) and 0.332 V
   (fgf) at tt, 0.295 V and 0.256 V at ss, and 0.518 V and 0.383 V at ff.

Delay steps on MIM capacitors
   Each step of the line is now a nand3_1 with two inputs tied high, whose
   output pin leaves the sequencer for a 12.5 um MIM capacitor (330 fF) in
   ``kazmon_delay``, and an inv_1 that squares the edge. A nand3_1 was chosen
   because its three-device pull-down against one pull-up gives rising and
   falling steps near the ratio of the six delay cells at every corner. In a
   deck of one step with a clock buffer before it and an inv_2 after it, at
   the corner models that signoff uses:

   ===============================  ===========  ===========  ===========
   Step delay, rising / falling     tt (ns)      ss (ns)      ff (ns)
   ===============================  ===========  ===========  ===========
   Six clkdlybuf4s50_1 cells        2.28 / 1.95  6.68 / 5.30  1.72 / 1.61
   nand3_1 and 12 um MIM            2.94 / 2.18  7.33 / 8.51  2.09 / 1.72
   ===============================  ===========  ===========  ===========

   The capacitor was then set at 12.5 um for margin at ff. In the trip bench
   at code 8 every interval of the table above grew, for example t_no to
   4.14 ns at tt, 5.65 ns at ss and 2.95 ns at ff, and the lowest gate levels
   rose (0.405 V and 0.339 V at tt). ``make profile`` took 12.0 s and 4,114
   time points for the sequencer alone, against 48.1 s and 10,997 points, and
   the trip bench at tt and code 8 took 65.0 s of CPU for 6.0 us (10.8 s per
   simulated us) with the extracted core, against 129.7 s on the schematic
   with the old line. The longer falling steps at ss take about 10 ns from the
   reset phase. On the schematic core the trip point at ss and code 8 moved
   from -0.71 mV to -5.09 mV with the new line (``signoff sim`` of a copy of
   the configuration without the core's layout key).

Decisions flipped with the slower delay steps
   With the MIM-loaded steps, ``signoff sim signoff/kazmon.toml hysteresis
   --corner ss_m40C_1v45 --at code=0`` gave no figure, because decisions
   disagreed with B - A near the trip and far from it. Three causes were
   found in its waves and in reruns of the same deck. Sample A tracked again
   from phi_r, one step before the StrongARM returned to reset, and with the
   longer step at ss (8.5 ns) A fell below B while the latch still held its
   decision, which then flipped. The bias plates rose on the edge that starts
   the evaluation (k1 falling), and a decision of -10 mV came out high there,
   although the next note shows that a long time step alone can flip a
   decision, so that case may have had this other cause.
   The decode now has a fifth step: the StrongARM evaluates alone at k1
   falling, the bias plates rise at k2, the input plates fall at k3, phi_r
   rises at k4 and the latch resets at k5, and sample A tracks only after
   ``latch`` has fallen.

Wrong decisions from a long time step
   After that change ``hysteresis`` at tt and code 8 still showed a high
   decision with B - A at -123 mV. A rerun of its deck to 5.42 us saving the
   latch's inner nodes showed ``latch``, ``tail`` and both outputs moving in
   a straight line across one time step of about 0.4 ns, and the StrongARM
   resolved the wrong way. The same deck with ``trtol=1`` (99 s of CPU, 23,279
   time points) or with a 0.5 ns step limit (72 s, 17,023 points) resolved
   every decision as B - A says, against 62 s and 10,735 points as it was.
   Every whole-circuit deck now gives ``.tran`` a 0.5 ns step limit, for the
   reason that the note "Decisions lost at the latch's release" below also
   found. The chain of delay cells had hidden this, because its edges kept
   the time step short around every latch edge.

Antenna diodes do not load a node in ngspice
   In a deck of the four delay steps alone at tt, a step loaded with 100
   sky130_fd_sc_hd__diode_2 cells never crossed half the rail in 2 us. The
   cell's netlist gives the diode's area without a unit. The diode cell is not
   used as a load.

Benches start from the DC operating point
   Every row bench except function and startup now starts at its clearing level
   with ``rst_n`` low, so the bias is at its operating point from t = 0 and the
   flag clears at the third rising clock edge after ``rst_n`` rises at 0.1 us,
   at 0.65 us. The benches print ``ready``, vaz and the reference current at
   the first clock edge. When the DC operating point fails, ngspice runs a
   transient one and says so only in the note "Transient op started" in its
   log, with the bias possibly dead. The measurement then prints no figure, so
   the row fails.

Rising trip taken at a flicker
   The hysteresis figure took the rising trip at the first high decision after
   the first low one. A decision that flickers high once at the falling trip
   point would have given a hysteresis near 0 mV. The rising trip is now the
   first high decision after the flag asserts, and it must lie on the up-ramp.

Decisions lost at the latch's release
   With the delay line of four MIM-loaded steps, the trip bench at ss_m40C_1v45
   and code 8 gave +10.02 mV on the extracted core and -5.09 mV on the
   schematic (``signoff sim signoff/kazmon.toml trip --samples 0 --at code=8
   --corner ss_m40C_1v45``, and the same with ``--schematic``). Neither figure
   was the comparator's. In the extracted run ``valid`` fell at 2.173 us, as
   ``latch`` fell with ``clr`` low, so the decision 10 mV above the threshold
   was counted low, and ``dec`` flipped in the same way at 4.575 us. In the
   schematic run ``dec`` flipped at 5.176 us, and two decisions below the
   threshold came out high that the same deck decides low with shorter steps.
   Between the delay steps the circuit is quiet, and ngspice grew its step to
   the 2 ns limit of the ``.tran`` line. The edges of the kit gates then fell
   inside one or two steps, and the decision and valid latches could settle in
   the wrong state.

   Scratch copies of the extracted deck with a longest step of 1 ns or 0.4 ns,
   or with ``chgtol=1e-16``, kept every decision and gave -0.82, -0.85 and
   -0.83 mV. The copy of the schematic deck at 0.4 ns gave -0.85 mV. Every
   whole-circuit bench now takes ``max_step`` (0.5 ns, in the harness) as its
   longest step. The trip run at ss then needed 18,014 time points and 92 s of
   transient time instead of 10,265 points and 61 s. ``chgtol=1e-16`` cost
   155 s. The measurement library now voids a figure when ``dec`` or ``valid``
   changes between the latch's release and the clock edge that registers a
   decision taken with ``ready`` high.

   With the 0.5 ns limit the trip bench at code 8 gave -0.85 mV at ss,
   -2.91 mV at tt and -3.01 mV at ff on the extracted core, and -0.84 mV at tt
   on the schematic. The decisions lie 2 mV apart on the ramp, so B - A at
   each rising edge of ``latch`` was interpolated to zero against the rail for
   a finer comparison. It crossed at -1.07 mV at ss and -1.77 mV at tt on the
   extracted core, against +0.77 mV and -0.07 mV on the schematic, so the
   extracted core moved the trip by about -1.8 mV, where the core bench
   predicts +0.7 mV. Taking groups of capacitors out of a copy of the
   extracted netlist at ss moved the crossing by +1.54 mV for the couplings
   between the plate nets and to vss, +0.83 mV for those to ``tail``,
   +0.28 mV for those of d1 and d2 to the gates, and -0.16 mV for the gates'
   couplings to each other and to vss.

   The plate nets' own load (pbp has 138 fF to vss, 70 fF to pref and 58 fF to
   prail) stretched the bias plates' fall through their resistor from 3.4 ns
   to 5.0 ns at ss, so more of it came after the OTA hold ends at ``k4``, and
   out was still 3 mV above its schematic level when sample B closed. The
   resistor is now l = 1.2 um in place of 3 um, which gives 3.0 ns with the
   drawn load at ss. The trip bench then gave (``signoff sim
   signoff/kazmon.toml trip --samples 0``, extracted core, 0.5 ns limit):

   ============  ====  ===============  ===================================
   Corner        Code  Trip error (mV)  B - A crosses zero at (mV of rail)
   ============  ====  ===============  ===================================
   tt_27C_1v80   8     -0.91            -1.10
   ss_m40C_1v45  0     +1.21            +1.16
   ss_m40C_1v45  8     -0.84            -0.32
   ss_m40C_1v45  15    -2.88            -1.27
   ff_125C_1v98  8     -3.01            -1.41
   ============  ====  ===============  ===================================

   The core bench with the new resistor (``signoff sim
   signoff/kazmon_core.toml core``, extracted) gave 0.42 to 1.84 mV over the
   three corners and codes 0, 8 and 15, within 0.02 mV of the figures under
   Checks in Drawn core. With both changes, ``signoff sim signoff/kazmon.toml``
   at ss_m40C_1v45 and code 8 gave 0 function errors, 31.03 mV of hysteresis
   (32.93 mV at ff_125C_1v98), a 697 ns response to the step and no
   deassertion in the collapse, and the ripple bench at code 7 gave no false
   trip. About 1.1 mV of the shift remains at ss. The group test above puts
   0.83 mV of it on the couplings to ``tail``, where fgr has 12.3 fF against
   10.5 fF on fgf.

Latch edge and deep step runs
-----------------------------

Figures in this section come from ``make latch-edge`` (configuration
``crossings/latch_edge.toml``, bench trip, code 8, the extracted core).

valid lost at the latch's falling edge at ss
   In the nominal run at ss_m40C_1v45, the decision 10 mV above the threshold
   (B - A = +19.5 mV) set ``dec`` and ``valid``, and ``valid`` then fell to 0 V
   with ``latch`` 16 ns later, with ``clr`` low. The decision was counted low,
   so the trip error read +10.02 mV, outside the stretch target. Near the trip
   the same runs also decided against the sign of B - A by up to 6.4 mV. With
   the latch edge 1 ns late the trip error was -0.82 mV and with it 1 ns early
   +3.27 mV, while the gates and samples moved by less than 0.1 mV at the
   rail. At reltol=1e-4 all three read -0.83 mV and every decision followed
   the sign of B - A, so at the configuration's reltol=1e-3 the decisions near
   the trip at ss depend on the time steps. Not fixed yet. ``valid``,
   ``resolved`` and the set nodes are inside ``kazmon_latch`` and are not
   saved by the benches, so the cause is not traced beyond the phases.

Decisions flipped while sample A is open
   ``make deep-step-mismatch`` (configuration ``crossings/deep_step.toml``,
   ss_m40C_1v45, code 15, 20 samples) gave 40 high decisions at 1.45 V in 16
   samples, and sample 14's flag cleared at 5252 ns. 38 of them were low at the
   latch instant and flipped 6.7 to 9.9 ns after ``phi_r`` rose, within 2.1 ns
   of ``latch`` falling, because sample A reopens with ``phi_r`` and follows
   the preamplifier's output down to about 0.05 V while the StrongARM and the
   set path of its SR latch are still enabled. The nominal run at ss had 3 such
   decisions. With ``RELTOL=1e-4`` the same 20 samples gave no high decision
   at 1.45 V and no deassertion, so at reltol=1e-3 the time steps decide
   whether the latch keeps its state through that step. Not fixed yet.

T element stops with method=gear
   A lossless T line in the sequencer's netlist stopped every trip run on
   "Timestep too small" at the first edge through it. The LTRA model with
   r=0 and g=0 runs, but its output edges land on the simulator's time points,
   so a 1 ns line gave 0.8 to 1.9 ns from cycle to cycle.

A flip-flop set with no low decision
   The first ``.ci/run`` with five delay steps and the 0.5 ns step limit
   (reltol 1e-3) failed the hysteresis row at tt_27C_1v80 and code 0. The
   flag asserted 10.8 ns after a rising clock edge at 2.66 us although every
   decision before it was high, as ``valid`` fell on ``clr``. A rerun of the
   same deck to 2.75 us saving the sequencer's nodes did not set the flag, so
   the flip-flop had settled in the wrong state across a time step, as the
   StrongARM had in the note on wrong decisions from a long time step. An ngspice run that depends on its stop
   time or its saved nodes cannot be signed off, so ``signoff/kazmon.toml``
   now runs at reltol 1e-4, at which the latch-edge and deep-step runs of an
   earlier line had given the same decisions in every case (Latch edge and
   deep step runs). Every whole-circuit run costs about twice as much.

Simulation cost after three attempts
   The first ``.ci/run`` at reltol 1e-4 (on 06739b6) took 21,945 s of CPU in
   the sign-off run of ``signoff/kazmon.toml`` and 145 s for the trip bench at
   tt and code 8 (6.0 us, 35,052 time points), about 24 s per simulated us,
   against 12 s and about 2.5 hours. The three attempts were kit gate inputs
   as the delay steps' load (277 s for 9.4 us, more than the delay cells), MIM
   capacitors as the load (10.8 s per us, with wrong decisions), and the same
   line with the 0.5 ns step limit and reltol 1e-4 that make every decision
   right. The figure stays open in ``signoff/pending``.


Simulation cost after a fourth attempt
   The fourth attempt left the circuit's timing alone and looked for options
   under which every decision is right at a lower cost. Copies of
   ``signoff/kazmon.toml`` that differed only in their options ran ``signoff
   sim ... trip --corner tt_27C_1v80 --samples 0 --at code=8`` (6.0 us, the
   extracted core, six to eight runs at once on 8 cores). Each run's decisions
   were compared with the sign of B - A at its latch instant.

   ============================================  ============  ============  =======  ================================
   Options (all with KLU)                        Longest step  Time points   CPU (s)  Decisions
   ============================================  ============  ============  =======  ================================
   reltol 1e-4, gear (the signed-off run)        0.5 ns        35,052        156      all right, trip -0.87 mV
   reltol 1e-4, gear, bypass                     0.5 ns        35,072        126      the same to 0.1 uV
   reltol 1e-4, gear                             2 ns          28,895        139      all right
   reltol 1e-3, gear                             2 ns          11,943        71       one high at 1.597 V, B - A -105 mV
   reltol 1e-3, gear, bypass                     2 ns          11,835        58       one high at 1.607 V
   reltol 1e-3, gear, bypass                     0.5 ns        18,860        73       trip a cycle late, -2.87 mV
   reltol 1e-4, trtol 20, gear, bypass           2 ns          20,579        94       all right
   reltol 1e-4, trtol 40, gear, bypass           2 ns          15,441        72       all right
   reltol 1e-4, trtol 20, trapezoidal, bypass    2 ns          13,516        68       all right, trip -0.88 mV
   ============================================  ============  ============  =======  ================================

   The wrong high at reltol 1e-3 came from one 0.4 ns step that took
   ``latch`` from 0 V to 1.29 V. Over so long a step the StrongARM's equations
   can have two solutions, and Newton found the one against B - A. Device
   bypass is exact at reltol 1e-4 in transient, but it also acts in the DC
   operating point: in ``make deep-step-mismatch`` at ss, sample 1 started
   from a point that drew 122 mA from the rail, and its ``ready`` never rose
   at 1.805 V. The same point without bypass converged to 0.86 uA of
   reference current with ``ready`` high. The measurement library now voids a
   run whose first time point draws more than 1 mA.

   Trapezoidal steps were the cheapest, but the trip bench at ss with the
   latch edge late (``crossings/latch_edge.toml``, ``-D variant=late``) lost a
   decision with every trapezoidal option tried (trtol 20 with and without
   bypass, and trtol 15 and 20 with xmu 0.4). In each, ``dec`` fell inside one
   step of about 0.6 ns while ``latch`` was still high, so the StrongARM had
   settled in its other state. Gear at trtol 7, 20 and 40 kept that decision.

   Gear at reltol 1e-4 and trtol 20, with no bypass and no step limit, cost
   100 s for the 6.0 us trip run at tt (20,567 time points, 16.7 s per
   simulated us with few other runs on the machine), and its ``.ci/run`` on
   3da18fb took 25.8 minutes with 11,661 s of CPU in ngspice for
   ``signoff/kazmon.toml``, where the trip run at tt and code 8 took 84 s for
   3.85 us (21.8 s per us with 8 runs on 8 cores). That run failed one
   mismatch sample through a flip-flop that changed state with its clock high
   (A flip-flop set while the clock was high, below), and
   ``make deep-step-mismatch`` showed the flag's flip-flop setting itself
   0.2 ns into the fall of ``ready``, with its input unchanged and the clock
   high, in sample 5. The same deck at trtol 7 kept the flip-flop's state.
   The configuration therefore keeps gear at reltol 1e-4 with the default
   trtol of 7, no bypass and no step limit. Against the signed-off run this
   drops only the 0.5 ns limit (35,052 to 28,895 time points at tt and code 8
   on the earlier sequencer), and the cost stays above the target.
   The ``.ci/run`` on c6ec48e with these options took 34.0 minutes on 8 cores
   and 15,443 s of CPU in ngspice for ``signoff/kazmon.toml``, where the trip
   run at tt and code 8 took 94.4 s for 4.05 us (20,251 time points), about
   23 s per simulated us.

   The decision filter also lost two flip-flops. Two registers now keep the
   last two decisions in place of two 2-bit counters, and the flag changes on
   the third equal decision in a row as before. An Icarus run of the old and
   new sequencer side by side, with random decisions, valid, ready and resets
   over 200,000 cycles, gave the same brownout_n on every cycle. The netlist
   went from 44 to 33 cells, and the trapezoidal trip run above from 68 s to
   57 s.

   The trip and hysteresis decks stop once their figure is fixed: the trip
   deck when the flag asserts on the ramp (3.85 us in place of 6.0 us at tt
   and code 8), and the hysteresis deck when the flag clears on the up-ramp.
   Neither stimulus changes up to that point.

Where the time points go
   The current bench's waves at tt and code 8 in the ``.ci/run`` on e69286a
   hold every accepted time point. Over the last 10.5 clock cycles they give
   about 700 points a cycle: about 240 in the 15 ns after each rising clock
   edge and 375 in the 15 ns after each falling edge, where the delay steps,
   the phase gates, the plate switches and the StrongARM switch, and about 80
   in the remaining 170 ns. Most steps in the quiet part sit at the 2 ns that
   the decks' print step sets as the longest step. A trip run at tt and code 8
   with a 10 ns print step (``signoff sim signoff/kazmon.toml trip --corner
   tt_27C_1v80 --samples 0 --at code=8`` on da16f88, two runs on the machine)
   took 19,377 time points and 77.9 s against 20,251 points and 80.4 s with
   2 ns, with the trip error the same to 0.4 uV. The quiet part is therefore
   not where the cost is, and the decks keep 2 ns. Each point costs about
   4 ms for the transistors of the analog blocks and of the sequencer's kit
   cells, so 12 s per simulated us needs about 40 % fewer points at the clock edges
   or cheaper device evaluations, and neither the timestep options of the
   fourth attempt nor the delay line of the third reached that without a
   wrong decision.

A flip-flop set while the clock was high
   The ``.ci/run`` on 3da18fb failed the mismatch row: the trip run at
   tt_27C_1v80, code 0, sample 10 stopped when ``brownout_n`` fell 10.4 ns
   after a rising clock edge at 1.65 us, although every decision of the ramp
   had been high. It is the failure of an earlier line (A flip-flop set with
   no low decision) in a second form. In both, the decision input of the
   filter's flip-flops fell when ``clr`` cleared ``valid`` two delay steps
   after the rising clock edge, while the flip-flops' masters were closed, and
   ngspice settled a flip-flop in its other state across that step. ``clr``
   now runs from the falling clock edge until the StrongARM evaluates (k1
   falling), so ``valid`` and ``dec`` change only while the clock is low and
   the masters follow their input. A copy of that run's deck with the new
   sequencer and preamplifier netlists gave +3.19 mV and asserted the flag
   only after three low decisions.

Incomplete reset after a compare far below the threshold
   ``make deep-step-mismatch`` (configuration ``crossings/deep_step.toml``,
   ss_m40C_1v45, code 15, 20 samples, the extracted core, reltol 1e-4,
   trtol 20, gear) asserted the flag in every sample within 697.3 ns and never
   deasserted it, but 12 samples made 1 to 6 high decisions at 1.45 V, every
   other cycle. B - A was positive in them, by up to 129 mV in sample 16. A
   copy of sample 16's deck that saved the preamplifier's nodes showed why.
   After a low decision ``out`` sits at the floor (14 mV) when sample B is
   taken, with the second stage gate about 75 mV above its rest level. When the
   plates return, both gates rise to 0.8 to 0.9 V and cut the pair off, so
   ``d2`` falls to 0.19 V and the mirror stops sinking ``d1``. ``phi_r`` then
   ties fgf to ``out`` at the floor, and the loop left it only when ``d2``
   had recovered, 45 ns later. At the end of reset fgf was at 0.10 V against
   0.25 V on fgr, so the next compare started 150 mV off and came out high,
   after which the reset was complete again.

   Two switches in the preamplifier now tie ``d1`` and ``d2`` to the rest
   level for one delay step at the start of reset (``phi_g``, from k4
   falling to k5 falling, a new output of the sequencer), with the pass switch
   closed, so the mirror and the second stage start the reset from rest. The
   same copy of sample 16 then decided low on all 16 cycles at 1.45 V, and
   fgf reached 0.21 V by the end of every reset. The trip bench at code 8
   gave -0.89, -0.79 and -0.96 mV at tt, ss and ff (``signoff sim
   signoff/kazmon.toml trip --samples 0 --at code=8``), ota_loop 71.8, 69.8
   and 66.5 degrees, and the current bench 67.7 to 68.5 uA at tt.

Noise estimate and three attempts
---------------------------------

Figures in this section come from ``signoff sim crossings/review.toml noise``
(the noise bench, the extracted core), and for the attempts from scratch
copies of ``signoff/kazmon.toml`` and ``crossings/review.toml`` that differ
only in the OTA's netlist: ``trip --samples 0 --at code=8`` at tt_27C_1v80,
ss_m40C_1v45 and ff_125C_1v98, ``ota_loop`` at the three corners, and the
noise bench. Each trip run took 41 to 78 s of CPU, each ota_loop run of three
corners 5 to 7 s and each noise run of three corners 9 s.

Compare term counted twice
   The earlier estimate summed the frozen gate difference and the OTA's
   open-loop noise from 100 kHz to 5 MHz in power, so the OTA's noise below a
   few megahertz was added twice where the auto-zero cancels it. The auto-zero
   band (the whole spectrum, as the held sample aliases it) and the division
   by k1 were right. The bench now weights the compare spectrum by the sinc
   of an 80 ns window, subtracts the common part of the two spectra with its
   phase, and adds the kT/C of samples A and B over the gain to B - A. At tt
   the estimate moved from 1002 uV to 961 uV: the common part takes off about
   340 uV and the samples add about 100 uV.

Floor of the present array
   The gates' kT/C, sqrt(2kT/C) over k1, is 255 uV at tt, 196 uV at ss and
   343 uV at ff at the rail, and the samples' kT/C adds 99, 121 and 87 uV. In
   a Miller OTA in unity feedback with the pair in weak inversion, the pair
   alone freezes about n kT/Cc on the gates (n near 1.3, Cc the Miller
   capacitor), 107 uV at tt, and the ``.noise`` run gives the pair 103 uV. So
   the smallest figure with a noiseless mirror and second stage at the present
   Cc is about 0.43 mV at tt, and with a noiseless OTA 0.23 to 0.35 mV. The
   0.3 mV of the error budget is out of reach at ff with this array whatever
   the OTA. At tt it would need a noiseless mirror and a Cc about eight times
   the present 0.47 pF, and at ss about twice, and twice already moved the trip
   by +22 mV at ss (first attempt).

   .. list-table::
      :header-rows: 1

      * - OTA
        - Estimate at tt, ss, ff (uV rms)
        - Trip error at tt, ss, ff (mV)
        - Phase margin at tt, ss, ff (deg)
      * - Present (four Miller units)
        - 961, 718, 1243
        - -0.89, -0.79, -0.96
        - 71.8, 69.8, 66.5
      * - Miller 8 units (0.94 pF)
        - 826, 637, 1063
        - +5.11, +21.20, +1.03
        - 94.8, 90.3, 94.0
      * - Mirror load w=1.83 l=2
        - 913, 699, 1181
        - +5.11, +7.20, +5.03
        - 68.6, 67.8, 62.3
      * - Miller 6 units (0.70 pF)
        - 864, 650, 1118
        - +1.12, +7.19, -0.96
        - 86.8, 83.3, 84.1

First attempt, a Miller capacitor twice as large
   Eight units in place of four narrow the reset loop to 7.9, 4.8 and
   12.3 MHz (ota_loop, tt, ss, ff) with 94.8, 90.3 and 94.0 degrees of
   margin. The auto-zero term fell only from 289 to 250 uV at the gates at tt,
   because its part below 3 MHz (about 105 uV), the switches'
   73 uV and the bias's 44 to 57 uV do not fall with Cc. The gain to B - A
   halved (7.2 to 3.7), so the samples' share doubled to 193 uV. The trip
   error read +21.2 mV at ss, outside the specification's 20 mV. There the
   loop has about 2.4 time constants in the reset phase and the gain to B - A
   is 2.4, and which of the two moved the trip was not traced. Not kept. The
   same capacitor with a mirror load of four times the area (w=14.6 l=1) gave
   827, 632 and 1065 uV and the same +21.2 mV at ss.

Second attempt, a quieter mirror load
   The NMOS mirror load gives about 60 % of the auto-zero power at tt, as it
   runs in weak inversion with a larger gm than the pair (54 uS against 44 uS
   a side). A load sixteen times narrower for its length (w=1.83 l=2, with the
   rest diode at the same density) lowered the estimate by only 5 %. The
   margin fell to 62.3 degrees at ff, the supply current of the ota_loop bench
   rose from 63.6 to 87.8 uA at tt (unchanged at ss and ff), and the trip error
   moved by +6 to +8 mV at every corner. The causes were not traced. Not kept.
   The current bench was not run.

Third attempt, a Miller capacitor half as large again
   Six units give 10.2, 6.3 and 15.7 MHz with 86.8, 83.3 and 84.1 degrees, and
   the estimate falls by about 10 % (864, 650 and 1118 uV). The trip error
   stays within the specification's limits and the stretch target at code 8,
   but it moves by +8.0 mV at ss and +2.0 mV at tt (cause not traced), for a
   gain that leaves the figure at two to four times the budget. Not kept. The
   supply current of the ota_loop bench is unchanged, and codes 0 and 15 were
   not run.

The row stays open with the estimate of the design as signed off, 0.72 to
1.24 mV rms at the rail.

Kickback offset
---------------

Figures in this section come from ``signoff sim crossings/review.toml
kickback`` (the bench that ``make review`` runs, the extracted core,
reltol 1e-3, gear), at the three signoff corners, with ``clr`` in the bench
following the present decode (the falling clock edge to k1 falling). The
attempts with a moved phase or extra dummies ran from copies of the bench
outside the project.

Offset from the samples
   The bench flipped 1.86, 1.90 and 1.45 mV from zero at the rail at tt, ss
   and ff, against 1 mV. A copy of the bench with no injected step, reading
   out, A and B at each sample edge, split that into the move of out from
   sample A to sample B (1.56, 1.74 and 1.64 mV), the charge injection and
   feedthrough of switch B less switch A (0.26, 0.13 and 0.18 mV), the droop
   of A while it holds (-0.18, -0.23 and -0.13 mV) and the latch (0.22, 0.23
   and -0.25 mV). Once phi_h falls, out dips by 2.5 to 9 mV within a step and
   then settles about 3 mV (tt) below the level that A holds. That part is
   nearly equal at the rail at every corner, because it grows with the
   preamplifier's gain like the input does.

Attempt 1, sample A at k5
   Taking A one step after the hold ends (phi_a falling at k5 of the rising
   edge in place of k2) flipped at -1.09, -0.52 and -1.14 mV. A then sees the
   dip that follows the hold edge, which out has partly recovered from by the
   time B is taken. It would also need a phase moved in the sequencer and
   loses 4 % of the gain to B - A. Not kept.

Attempt 2, matched dummies on A and B
   Half-size dummies (0.42 um nfets with drain and source on a and b, gated
   by phi_an and phi_bn) equalise the two switches' charge, and flipped at
   1.38, 1.79 and 1.43 mV. The switches' difference is only 0.13 to 0.26 mV of
   the offset. Not kept.

Attempt 3, a dummy that lifts B
   One 0.5 um nfet on b gated by phi_bn (``Xlift_b``) takes back B's switch
   charge and adds about 3 mV at tt, which cancels the move of out after the
   hold. With the dummy outside the switch block, 0.42 um had left -0.35,
   0.22 and -1.13 mV of B - A with no input, and 0.84 um 3.15, 2.89 and
   3.08 mV. In the switch block, 0.5 um flips at -0.17, 0.15 and 0.08 mV
   at the rail, and the latch's share is -0.09, 0.33 and -0.12 mV. Its cost
   is 1 fF on phi_bn. Kept.

Trip after the dummy
   ``signoff sim signoff/kazmon.toml trip --samples 0 --at code=8`` (the
   extracted core) read -2.89, -2.79 and -2.96 mV at tt, ss and ff with the
   dummy, and -0.89, -0.79 and -0.96 mV without it. Each moved by one
   2 mV step of the ramp. The comparator's offset of about +1.7 mV at the rail
   had been hiding part of a negative offset elsewhere in the trip, which is
   not traced here. Every trip row is met, and at tt the dummy's run read
   -2.82 mV at code 0 and -2.96 mV at code 15. The current bench at tt and code 8
   read 68.01 uA with the dummy and without it (switch block 13.49 uA).

Real-number model
-----------------

Figures in this section come from ``signoff sim signoff/kazmon.toml model``
and ``model_ripple`` runs at the corner named (block runs of the extracted
core with the other blocks as schematics, and the trip bench's deck on the
same netlist), unless a note names another run.

Block runs stopped at ss by the kit's parameter check
   The first front-end run at ss, -40 C stopped with a fatal BSIM4 check
   (Pclm not positive) in the l = 20 um start-up stack of ``kazmon_bias``.
   signoff's own runs start ngspice with ``ng_nomodcheck`` and the model's
   block runs did not. The block runs now write the same start-up settings.

Latch decisions not monotonic near the threshold
   The first latch run stepped B - A by 0.5 mV, then 0.73 mV, and at tt read
   high at -0.03 mV, low at +0.70 mV and high above. Such inputs decide either
   way in a transient. The threshold is the middle of the band between the
   highest low decision and the lowest high one, which is within 0.4 mV of
   either end at the rail, and a band wider than 2 mV fails the run.

Block runs' CPU time
   The front-end run took 26 s of CPU with a 0.5 ns print step and 22 s with
   2 ns. Leaving the StrongARM idle in it (the latch run measures it) and
   dropping two cycles that the others imply brought it to 13 to 18 s, still
   above the few seconds aimed at. The latch run took 6.5 s for 17 steps of
   100 ns and 4 to 6 s for 13 steps of 80 ns, and the delay run 7.4 s with a
   0.1 ns step and 2 s with 1 ns.

Model trip points above the transistors' at the same decision
   At every corner and code where the model and the transistors pick the same
   decision of the ramp, the model's trip point is 0.2 to 0.5 mV higher. The
   trip bench reads the rail at the pin, after its 1 Ohm source resistor,
   which carries a few hundred microamperes at the latch instant (1.61713 V at
   the pin against 1.61746 V at the source at tt, code 8). The model has no
   supply current.

Negative offset of the trip traced
   The front-end run at balance shows B - A of +5.8 mV at tt, +2.6 mV at ss
   and +10.1 mV at ff with no gate difference, which the model refers to the
   rail as a threshold 2.3, 1.4 and 2.9 mV low at code 8. The kickback bench,
   whose plates stay still, flipped within 0.2 mV of zero at the rail, which
   points to the plates' moves in compare reaching the output between samples
   A and B. Together with the 2 mV steps of the ramp and the ramp's fall
   during the compare window, the model's threshold gives the same decisions
   as the trip bench, which reads -2.8 to -3.0 mV.

Front end fitted far from its balance
   With the planted code-3 fault the gates balance about 120 mV above the
   threshold at code 7, and the first version of the front-end run fitted the
   preamplifier's gain and output offset between rails 20 mV either side of the
   threshold, where the output had left its linear range. The gate offset came
   out at -14.5 mV at tt and -31 mV at ss, and at ss the flag did not even
   clear at 1.80 V. The front end now runs a second time at its own balance
   when that lies more than 5 mV from the threshold, which gave 0.8 to 1.2 mV
   with the fault, near the design's own figures. The design never needs the
   second run.

One decision apart at ss, code 0
   With the latch run's steps of 0.75 mV the model read +0.17 mV against the
   transistors at ss, code 0, and with steps of 1 mV -1.83 mV, one decision of
   the ramp lower. The latch threshold moved from +0.09 to -0.49 mV, which is
   0.36 mV at the rail, and the model's threshold lies within that of a
   decision's rail there. tt, code 15 reads -1.59 mV for the same reason. Both
   stay within the 5 mV of the row.

Sequencer logic and flow
------------------------

Kept cells lost their supplies
   The first run of ``flow/run_flow.py`` marked the kept cells dont_touch after
   synthesis, and the floorplan's global connection then skipped all 26 of
   them (ODB-0383), which would have left their VPWR and VGND pins open.
   ``flow/keep.tcl`` now connects the supplies before it marks the cells,
   and ``flow/final_sta.tcl`` counts the supply pins left open in the final
   database (0).

The clock tree builder stopped on a kept gate
   Because the clock reaches the delay taps through kept gates, the tree
   builder took clk_buf and k1 to k5 as clock nets and stopped with ODB-0370
   when it tried to move an input of u_phi_r behind a buffer. With the nets
   marked dont_touch as well, it stopped with ODB-0372 on a flip-flop's clock
   pin. The builder is now given the port net clk alone (``CTS_ARGS``), whose
   one sink is the kept buf_2, so it builds nothing. The three flip-flops
   hang on clk_buf, with a setup skew of 0.00 ns at both corners in
   ``report_clock_skew`` on the final database of ``signoff sim
   signoff/kazmon.toml flow``.

Every output looked unknown in the reset test
   ``$isunknown`` of a net's bit picked by a loop index returned 1 for known
   bits in Icarus 13, so the first reset test counted all 20 outputs as
   unknown. The test now compares each bit with 0 and 1, and reports 0
   unknown outputs for the RTL.

The flag stays x with reset held from time zero
   In Icarus, with rst_n low from time zero and the clock stopped, the flag
   stayed x, because the flip-flops' block waits for an edge of rst_n or of
   the clock. In silicon the reset is a level. Both tests run the clock
   while rst_n is low, so the first rising edge loads the reset values.

Mutations of the RTL that the testbench catches
   Each of fourteen single-line changes to a copy of ``rtl/kazmon_seq.sv`` was
   compiled with the model and ``tb/kazmon_seq_tb.sv`` in Icarus, and each
   failed the bench (2 to 606 failed checks): the filter clearing or setting
   the flag after two decisions, ready or valid left out of the decision, a
   synchronous reset, latch decoded from k4, phi_cb from k3 alone, phi_a from
   k1, phi_g from k3, phi_h from k3, phi_b from k1, phi_r from k3, en_hys tied
   low, and clr decoded from k2. The first is kept as the planted fault
   ``filter_clears_on_two``. With the flag's reset value removed, the reset
   test counted 2 unknown outputs (en_hys and brownout_n).

Delay line at a twelfth of its charge
-------------------------------------

The line of five nand3_1 steps into 330 fF drew 14.9 uA at tt, and each slow
edge into its inv_1 cost ngspice about 35 time points in the whole circuit.
Each step of ``kazmon_delay`` is now an inverter starved by one pbias and
one nbias unit into a 4.8 fF MIM capacitor, squared by an inv_1. The
candidates were first compared on a one-step deck at tt (a buffered 5 MHz
clock, 20 cycles, reltol 1e-4, the real bias, the tap loaded by two inv_1),
written and run by ``python3 benches/delay_step_cost.py``. Points an edge
are the time points above the deck without a step, over its 40 edges.

==========================================  ===========  ==============  =======  ============  =========  =========
Step                                        Time points  Points an edge  CPU (s)  Current (uA)  Rise (ns)  Fall (ns)
==========================================  ===========  ==============  =======  ============  =========  =========
None (clock buffer and load alone)          3,258                        1.67     0             0.15       0.29
nand3_1 into 330 fF, inv_1 (previous)       4,228        24.2            3.57     2.94          3.17       2.55
inv_1, res_high_po l=60 into 28 fF, inv_1   4,308        26.2            3.11     0.35          1.96       1.66
Starved into 2.6 fF, inv_1                  3,768        12.8            2.63     0.18          4.59       3.41
Starved into 4.8 fF, inv_1 (kept)           3,820        14.1            3.22     0.24          6.61       5.11
==========================================  ===========  ==============  =======  ============  =========  =========

The current is the step's own supply, its squarer included, and the rise and
fall are from the clock pin to the tap, the clock buffer included (one run
each, with other simulations on the machine, so the CPU figures are rough).
The same deck at the other two corners (``--corner ss`` and ``--corner ff``,
rail at the corner's supply, resistors and capacitors at the corner's own):

==========================================  ===============  ===============  ==================
Step                                        ss rise/fall     ff rise/fall     ff current (uA)
==========================================  ===============  ===============  ==================
nand3_1 into 330 fF, inv_1 (previous)       7.88 / 9.32      2.28 / 1.94      3.17
inv_1, res_high_po l=60 into 28 fF, inv_1   4.05 / 3.03      1.43 / 1.26      0.59
Starved into 2.6 fF, inv_1                  8.94 / 6.75      3.19 / 2.30      0.87
Starved into 4.8 fF, inv_1 (kept)           12.76 / 9.74     4.47 / 3.41      1.10
==========================================  ===============  ===============  ==================

At ff and 125 C the starved step draws more than its charge, because the
squarer's crowbar current grows with the faster ramp and the kit's leakage.
The budget of 1.3 uA holds at tt.

The starved step costs the fewest points and the least charge, because a
constant-current ramp lets ngspice take long steps and the ramp node carries
a few femtofarads. In the whole circuit at tt the line draws 1.26 to 1.27 uA
(the squarers' crowbar and their loads included), and the sequencer 1.92 to
2.33 uA besides.

Starved step on a bare squarer input was too fast at ff
   With a 1 um MIM square (2.6 fF) the one-step deck gave 3.1 ns rising and
   2.1 ns falling at ff, 125 C and 1.98 V, less the clock buffer, under the 2.52 ns that the falling
   interval phi_cb to phi_c had with the nand3_1 line. The square is now
   1.4 um (4.8 fF), which gives 4.4 and 3.2 ns there.

RC step spreads as widely as the starved step
   A res_high_po_0p35 of l=60 into 28 fF, driven by an inv_1, gave 1.35 ns
   rising at ff and 3.66 ns at ss less the clock buffer, a spread of 2.7
   against 2.8 for the starved step (3.4 for the nand3_1 step in the same
   deck), at about one and a half times its charge and twice its points an
   edge. It was not kept.

Starved steps stretch the slow corner
   The reference current that times a starved step is lowest at ss and
   -40 C, so once ff holds its intervals the steps at ss are twice the old
   ones (12.1 ns rising, 9.3 ns falling). The compare phase then leaves about
   38 ns of integration after the hold at ss instead of about 80 ns.
   This is accepted, because every interval stays longer than before and the
   trip rows keep their margin (next note). The shorter integration lowers
   the preamplifier's gain at ss, so the latch's offset counts for more at
   the rail there. The mismatch row runs at tt alone. A partial run of its
   samples at ss (``signoff sim signoff/kazmon.toml trip --corner
   ss_m40C_1v45`` on 4ab79c0, stopped after the nominal runs and 8 of the
   20 samples at code 0 had finished, to free the machine) gave -4.69 to
   +17.26 mV, a mean of 2.3 mV and a standard deviation of 6.7 mV for those
   8 samples, against +1.30 mV for the nominal run. Steps balanced between
   rise and fall, or a line that tracks the corners less, would give ss back
   some of its compare window. That is not done yet.

The hold ended too early for a 3 kOhm reference source
   With the starved line and phi_h still ending at k4, a 3 kOhm source moved
   the trip at tt and code 8 from -0.78 mV to -6.77 mV. phi_h now ends at
   k5, three steps after the reference plates rise, and 3 kOhm gives
   -0.78 mV at tt (0.0 mV moved), +3.26 mV at ss (0.0 mV) and -2.81 mV at ff
   against +1.18 mV (-4.0 mV moved, two decision steps). The longer hold also
   removes most of the -2.8 mV that 1 kOhm gave before, so the trip at code 8
   moved deliberately, from -2.87, -2.79 and -2.95 mV at tt, ss and ff
   (``make trip-codes`` on e69286a) to -0.78, +3.26 and +1.18 mV
   (``signoff sim signoff/kazmon.toml trip --corner X --samples 0 --at
   code=8``). The rest of the move at ss, about 3 mV, has not yet been
   separated from the shorter integration there.

Starved line takes more Newton iterations a time point
   The sequencer alone (``make profile``, reltol 1e-3, 4 us at tt) took
   3,356 time points and 22,616 iterations in 32.7 s of CPU with the starved
   line and the real bias, and 27.6 s with ideal bias levels (24,104
   iterations). The nand3_1 line, rebuilt from 8482b24 and run just before
   on the same loaded machine, took 4,607 points and 21,663 iterations in
   26.4 s. The line saves points but not iterations: about 6.7 a point
   against 4.7. In the whole circuit the trip bench at tt and code 8 took
   19,179 points and 325.5 s of CPU, against 20,251 points and 98.6 s in the
   sign-off run on da16f88, though with four other simulations on the
   machine. Where the extra iterations arise is not yet known. In the
   sign-off run on cf9fd0b, with nothing but that ``.ci/run`` at normal
   priority, the same bench took 17,183 points and 94.7 s of ngspice
   transient time: 5.5 ms a point against 4.9 ms on da16f88, and 4 % less
   CPU in all.

One-step deck stopped at ss
   The one-step deck at ss and -40 C stopped in ngspice's model check on the
   bias's l=20 start-up PMOS (Pclm negative). The deck sets
   ``ng_nomodcheck`` as signoff does.

Model missed the transistors by 18 mV at ss
   In the sign-off run on d21d7ea the row model_agreement gave +16.1 to
   +18.2 mV at ss (tt and ff within 1.8 mV). The model's latch block run
   gave each decision 80 ns and held the latch high for four rising steps
   after it rose, which with the starved line at ss is 49 ns from 47 ns into
   the decision, so the latch was still set when the next sample began. The
   threshold came out at +20.5 mV instead of near zero. Each decision now
   lasts at least 45 ns plus five steps (106 ns at ss, still 80 ns at tt and
   ff, whose runs are unchanged). The model bench at ss (``signoff sim
   signoff/kazmon.toml model --corner ss_m40C_1v45``) then gave +0.06,
   -1.88 and -1.83 mV at codes 0, 8 and 15, with the latch threshold at
   -0.36 to -0.68 mV.

Datasheet runs
--------------

Figures in this section come from scratch copies of the trip bench whose
reference series resistor is a parameter (``signoff sim`` of the trip bench at
tt_27C_1v80 and code 8, ``--samples 0``, the extracted core, on e69286a).

Trip point moved by a reference above 1 kOhm
   The benches drive ``vref`` through 1 kOhm. When the reference plates rise,
   the pin dips to 0.865 V and recovers within the compare window, and the trip
   error reads -2.87 mV as in the sign-off run. At 3 kOhm the pin dips to
   0.651 V and the recovery reaches into the window that the preamplifier
   integrates, so the trip error reads -16.87 mV. At 10 kOhm ``fgf`` falls to
   -0.183 V and no decision is low down to the threshold minus 25 mV. The
   design is not changed, because the architecture feeds the reference through
   up to 1 kOhm. The datasheet asks for 1 kOhm or less and gives the figures.

Capacitor at the reference pin
   The harness now takes the reference's series resistor and a capacitor
   from the pin to ground as parameters (``source_ohms``, 1 kOhm, and
   ``pin_farads``, none), and ``make vref-source`` runs the trip bench at
   code 8 through 0.3, 1, 3 and 10 kOhm at the three corners and once through
   1 kOhm with 20 pF at tt. A trial of its script at tt alone
   (``scripts/vref_source.py --corners tt_27C_1v80 --ohms 3000``, after the
   trip deck's new stop) gave -16.87 mV through 3 kOhm, as the scratch copy
   above, and -14.87 mV through 1 kOhm with 20 pF at the pin, against
   -2.87 mV without it. The capacitor takes the plates' charge packet with a
   dip of some tens of millivolts, but recovers through the source with a
   time constant of about 20 ns, which reaches into the window that the
   preamplifier integrates. That is inferred from the time constant: the
   benches do not save the pin. The whole sweep is not recorded yet.

Where the time points go, block by block
----------------------------------------

Figures in this section come from ``make time-points`` on aa208fc
(``scripts/profile_copies.py``, configuration ``crossings/profile.toml``, deck
``benches/profile.sp``). Each copy of the whole circuit differs from the design
in one or more blocks: a block held still has its phase inputs tied to their
reset levels inside a copy of its netlist, and the delay capacitors are removed
in another copy. Every copy runs at tt_27C_1v80 and code 8 with the rail steady
at the threshold + 60 mV for 3 us, the extracted core and the sign-off options
(gear, reltol 1e-4, the default trtol). Two copies ran at once beside other
ngspice runs on the machine, so CPU per time point was about three times that
of the architecture plan's profile (76.5 s for the same 15,142 points as
built). Compare time points, not CPU. The counts by node and by edge below
were taken from the same runs by ``scripts/profile_copies.py --report-only``
on 95ea4ad.

============================================================  ===========  ========  ========  =======
Copy                                                          Time points  Accepted  Rejected  CPU (s)
============================================================  ===========  ========  ========  =======
Everything as built                                           15,142       10,961    4,181     230.0
Latch held still                                              12,856       9,409     3,447     210.1
Preamplifier's hold and restore held still                    15,118       10,956    4,162     259.3
Switch block held still                                       12,956       9,255     3,701     220.0
Delay capacitors removed                                      6,681        5,249     1,432     110.2
Switch block, preamplifier and latch held still               10,992       7,917     3,075     171.4
The same without the delay capacitors                         5,660        4,389     1,271     80.2
Everything held still, clock stopped                          1,760        1,758     2         16.4
Delay steps as ideal 5.8 uA ramps into 25 fF (on 5629918)     15,306       10,977    4,329     250.5
============================================================  ===========  ========  ========  =======

ngspice's "Transient timepoints" counts every step it tried, and the accepted
ones are the rows of the waves. The latch costs about 150 tried points a cycle,
the switch block about 145, and the preamplifier's own edges none, since its
output moves only with the plates.

The script also takes every accepted step of the last ten cycles and books it
to the saved node that moved most in that step (a node under 1 mV counts as
none moving). As built, a cycle holds 725 accepted points: 252 in the 30 ns
after the rising clock edge, 402 after the falling edge and 71 in the rest.

==============================  ==================
Nodes that move                 Points a cycle
==============================  ==================
Clock, delay steps and taps     234
Phase decode                    127
Switch block, plates and gates  179
Preamplifier                    63
Latch, ``dec`` and ``valid``    83
Decision filter                 17
None moving                     22
==============================  ==================

An edge costs about 10 to 15 accepted points whatever its speed. Gear's step
follows the cube root of the local truncation error, so the step scales with
the edge's own duration. A kit gate's 150 ps edge is taken in steps of 10 to
20 ps, and a delay step's 3 ns ramp in steps of 0.2 to 1 ns, in about as many.
What sets the count is how many edges do not overlap in time. With the delay
capacitors removed, every phase edge of a clock edge falls within about 1 ns
and shares its points, and the copy needs 6,681 points instead of 15,142. The
five delay steps spread each clock edge's work into five clusters (k1 to k5),
and each cluster costs about 60 accepted points: the tap, its decode gate, the
switch block's inverter and driver, the plates and gates, and the latch's or
the preamplifier's response. A chain of stages costs its points one stage after
another, because each stage moves only once its input has crossed.

The script books the same points once more, each to the clock or tap edge
that last crossed mid-rail before it. The rows for k5 include the quiet rest
of each half cycle, about 45 points at the 2 ns longest step.

=========  ========  ============  ===================  =========================
Edge       As built  Latch still   Switch block still   Switch block, preamplifier
                                                        and latch still
=========  ========  ============  ===================  =========================
clk rises  38        39            41                   41
k1 rises   36        36            37                   35
k2 rises   69        71            43                   43
k3 rises   51        51            35                   34
k4 rises   33        33            33                   32
k5 rises   66        67            69                   66
clk falls  75        49            63                   45
k1 falls   96        37            89                   37
k2 falls   68        67            37                   38
k3 falls   72        71            48                   49
k4 falls   36        35            34                   34
k5 falls   101       83            101                  83
=========  ========  ============  ===================  =========================

The latch's evaluation and the clearing of ``valid`` cost about 85 points a
cycle after k1 and the clock fall, and the plate edges about 100 after k2 and
k3. Everything else in a cluster is the tap and the decode, 33 to 50 points.

The last copy tests whether cheaper delay steps would help. Each step's
nand3_1 is replaced by an ideal current of 5.8 uA that charges or discharges a
25 fF capacitor (a linear ramp of about 4 ns, for the count only), as a step
starved by a mirror would. ngspice takes the ramp itself in about 10 steps of
up to 1.7 ns, but the squarer's output, the phases and the plates behind it
cost what they did, and the copy needs 15,306 points against 15,142 as built.
A delay line that costs fewer points a step therefore cannot remove the 350
points a cycle that the architecture plan's profile (Benches) books to the
delay steps, because those points follow the number of separate edge
clusters, not the steps' own edges. Note also that on the rising clock edge the fifth step's edge
drives no phase (``latch`` and ``phi_g`` read k5 only while k1 or k4 is low),
and the 20 accepted points between ``phi_h`` settling low and k5 settling
high (3 % of a cycle) are the most that moving that edge could save.

The attempts below changed one part of the circuit each in a scratch copy of
``signoff/kazmon.toml`` and ran ``signoff sim ... trip --corner tt_27C_1v80
--samples 0 --at code=8`` (4.05 us, two runs at once with others on the
machine). The design on 8482b24 gave -2.87 mV, 20,251 time points and 306 s
of CPU, with t_no 3.88 ns, t_float 8.30 ns, t_held 4.24 ns, t_sample 6.48 ns,
t_no_fall 3.25 ns, t_reset 3.06 ns, plates_up 5.27 ns and plates_down 3.32 ns.

Decode gates at the _1 size
   The thirteen decode gates at the _2 size (nor2, and2b, or2, and2) were
   taken to the _1 size. The run needed 19,927 time points (1.6 % fewer) and
   307 s, and the trip moved to -2.82 mV. Every phase interval but t_reset
   shortened at tt (t_no 3.82 ns, t_float 8.20 ns, t_held 4.20 ns, t_sample
   6.39 ns, t_no_fall 3.22 ns), so the change is not kept.

Rail plate driver at half width
   The rail plate driver went from 16 um and 4 um to 8 um and 2 um, so that
   the rail plates rise about as slowly as the reference plates settle through
   1 kOhm and share their points. The run needed 20,255 time points and 332 s,
   with the trip at -2.87 mV and plates_up 5.11 ns. Not kept.

Bias plate pull-up at half width
   The 24 um pull-up of the bias plates went to 12 um. The run needed 20,103
   time points and 349 s, with the trip at -2.88 mV, but the lowest fgr fell
   from 0.423 V to 0.337 V and plates_down to 3.13 ns, because the bias plates
   were still rising when the input plates fell. Not kept.

valid taken from the latch's set node
   ``valid`` was driven by one inverter from ``vb``, which falls one stage
   before ``vh`` rises, in place of two inverters from ``vh``, so the set path
   from ``resolved`` to ``valid`` lost two stages. The run needed 20,124 time
   points and 355 s, with the trip at -2.88 mV. Not kept, because 0.6 % does
   not pay for a new check of the latch's timing.

Code plate enables from the taps
   Each code enable and ``en_hys`` were made by one o21a_1 from k2, k3 and the
   code bit (or the flag) in place of an and2_2 after the or2_2 of ``phi_c``,
   so that the code plates would switch with the rail plates. The run needed
   20,291 time points and 334 s, with the trip at -2.87 mV. The taps carried
   the heavier load and every interval grew (t_no 4.42 ns). Not kept.

Every attempt moved the trip by less than 0.1 mV and the time points by less
than 2 %, against the 55 % that the CPU target asks for. No change to the speed
or size of a single edge reaches that, because the count follows how many
edge clusters a cycle has (twelve: the two clock edges and both edges of five
taps) and how long each cluster's chain of stages is. A cycle with fewer
clusters (fewer taps, or phases decoded so that more of them change on the
same tap edge) is a change to the sequencer's timing, and needs the same
review as the architecture plan.

On the starved delay line
~~~~~~~~~~~~~~~~~~~~~~~~~

``make time-points`` now saves the taps ``start`` and k1 to k5 at the top
level and the five ramp nodes inside ``kazmon_delay``, and the copy with ideal
ramps is retired, since the line now is a constant-current ramp. Two copies
were run on the working tree of cf9fd0b with these changes
(``scripts/profile_copies.py as_built analog_still``), at the lowest priority
while a whole ``.ci/run`` held all eight cores, so their CPU (1,561 and
1,549 s) says nothing about the circuit. Their time points:

============================================================  ===========  ========  ========
Copy                                                          Time points  Accepted  Rejected
============================================================  ===========  ========  ========
Everything as built                                           15,198       10,902    4,296
Switch block, preamplifier and latch held still               10,848       7,706     3,142
============================================================  ===========  ========  ========

As built, the settled cycles hold 723 accepted points: 220 in the 30 ns after
the rising clock edge, 396 after the falling edge and 107 in the rest. By
the node that moves: clock, delay line and taps 245, phase decode 130,
switch block and plates 183, preamplifier 42, latch 84, decision filter 19,
none moving 20. By the edge before (rising, then falling): start 35 and 70,
k1 40 and 93, k2 74 and 68, k3 55 and 70, k4 19 and 38, k5 70 and 94, and
the clock itself 5 and 7, since ``start`` is its buffered copy. The starved
line left the count as it was on aa208fc (15,142 points, 725 accepted a
cycle): the twelve clusters of edges remain, and each still costs its chain
of stages.

Benches stopped at their figure
-------------------------------

Figures in this section come from ``signoff sim signoff/kazmon.toml BENCH
--corner CORNER --samples 0 --at code=8`` (the extracted core, the other
blocks as schematics), before on 8482b24 and after on 99ae7ba, whose decks
and harness every later commit of this change keeps. CPU is ngspice's transient analysis time. Four to six other
simulations shared the machine with each run and a time point cost about
three times what it cost in the sign-off run on da16f88, so the time points
are the figure to compare.

=====================  ===========  ===========  ===========  ===========  ==========  ==========  =================
Bench at tt_27C_1v80   Simulated    Simulated    Time points  Time points  CPU (s)     CPU (s)     Figure, before
                       before (us)  after (us)   before       after        before      after       and after
=====================  ===========  ===========  ===========  ===========  ==========  ==========  =================
trip                   4.051        3.654        20,251       18,263       316.7       318.7       -2.875 mV
hysteresis             9.651        9.254        47,795       45,737       790.5       724.1       30.96 mV
function               8.900        8.000        43,426       38,872       963.3       805.7       0 errors
=====================  ===========  ===========  ===========  ===========  ==========  ==========  =================

Each figure is the same to the last printed digit, because a deck runs
exactly as before up to its new stop. At the other two corners the new decks
decide their figures as follows:

=====================  =====================================  =====================================
Bench                  ss_m40C_1v45                           ff_125C_1v98
=====================  =====================================  =====================================
trip                   -2.789 mV, 3.655 us, 19,603 points     -2.952 mV, 3.654 us, 16,998 points
hysteresis             29.02 mV, 9.254 us, 48,613 points      30.95 mV, 9.254 us, 42,525 points
function               0 errors, 8.000 us, 41,740 points      0 errors, 8.000 us, 36,422 points
=====================  =====================================  =====================================

In the function runs the flag cleared after power-up at 3.651 us at ss and
2.251 us at ff, asserted in the dip at 5.452 and 5.451 us, and cleared after
it at 7.051 us at both corners, each at least 0.35 us before its checkpoint. Weighted by each bench's CPU in the
sign-off run on da16f88 (6,227 s for trip, 2,391 s for function and 1,839 s
for hysteresis), the time points saved come to about 940 s of its 17,327 s,
a little over 5 %.

Trip run stopped two decisions late
   The trip deck stopped when the flag asserted on the ramp, two decisions
   after the first low one, which alone gives the figure. A behavioural
   source now goes high while the clock is high after the clear with
   ``dec``, ``valid`` or ``ready`` low, which is the low decision that the
   sequencer registers at that clock edge, and the run stops when a 5 ns RC
   has brought it to half, 3.5 ns after the edge. ``dec`` and ``valid``
   change only while the clock is low, so the source cannot fire on a
   decision still being taken. The ramp and the clear before it are
   unchanged. The lowest gate levels that the trip bench prints now cover
   the ramp down to the trip only (fgf 0.4225 V at tt instead of 0.4180 V).

Hysteresis run stopped two decisions late
   The hysteresis deck stopped when the flag cleared on the up-ramp, two
   decisions after the first high decision with the flag asserted, which
   gives the rising trip. It now stops 3.5 ns after the clock edge that
   registers that decision, in the same way as the trip deck. The flag needs
   three high decisions to clear, so it is still asserted at that edge. The
   up-ramp still runs from the threshold minus 5 mV to plus 62 mV.

A run stopped before its decision
   The measurement leaves out a decision whose registering clock edge lies
   less than 1 ns before the end of the run, and every decision after it. A
   trip or hysteresis run that stops at or before that edge therefore has no
   low, or no high, decision to measure, and gives no figure, so its row
   fails. The measurement tests stop a synthetic run 0.5 ns and 3.5 ns after
   the edge and expect no figure and the whole run's figure.

Function bench held the rail longer than its filter needs
   In the sign-off run on da16f88 the flag asserted in the dip at 5.25 to
   5.45 us and cleared after it at 7.25 to 7.45 us at every corner and code,
   while the checkpoints started at 6.0 and 8.4 us. From a trip point
   anywhere on a ramp, three decisions and the clock edge that registers the
   third take at most 0.7 us, so each checkpoint after the dip and after the
   recovery now starts 0.9 us after the end of its ramp: the dip checkpoint at
   5.8 us, the return to 1.8 V from 6.2 us, and the last checkpoint from
   7.6 us to 8.0 us. Each keeps 0.4 us, two decisions. The checkpoint after
   power-up stays at 4.0 us, because the flag cleared at 3.45 to 3.65 us at
   ss, -40 C. At tt the flag now clears after the dip at 7.051 us instead of
   7.251 us.

Drawing the analog blocks
-------------------------

Contact column ends inside met1
   The kit's source and drain column spaces its mcons from the li extent, and
   on some widths (w = 2.92 um and 3 um strips) the end mcons came 0.01 um
   inside the column's met1, which KLayout (m1.4) and Magic (met1.4) refuse.
   The row of fingers pads each column's met1 by 0.03 um and the latch's own
   strips by 0.06 um. Changing the column's cut count instead moved the mcons of
   every drawn device and broke the DRC and LVS of the preamplifier and the
   bias, whose straps were drawn against the padded columns, so that change was
   reverted.

Switch block met1 drawn from the nominal width
   The switch block's first cut extended each column's met1 from the drawn
   device width rather than from the column's own end, which left gaps and
   short pieces: 38 KLayout and 91 Magic met1 spacing errors. The straps now
   start from the extent that the column returns.

Block benches without the bias's sense port
   The switches and latch decks were written while the bias still held its
   zero-volt ammeter, and instanced kazmon_bias with six nodes. Once the sense
   node became a port every run stopped with "Too few parameters for
   subcircuit type kazmon_bias". Their bias instances now return the reference
   resistor to ground, as the other block decks do.

Model block run with two instances named xlatch
   The model's latch block run named its latch phase buffer ``xlatch``, the
   same instance name as the latch block. With the schematic latch the devices
   inside the two had different names, but the drawn latch's extracted devices
   are named X0, X1 and so on, like the kit buffer's, and ngspice stopped with
   "device already exists". The phase buffers are now named ``xdrive_NAME``.

Drawn latch offset
   The drawn latch has an offset of 3.1 to 3.9 mV at its input (0.8 to 1.9 mV
   at the rail) where its schematic has at most 0.6 mV (``signoff run
   signoff/kazmon_latch.toml`` on bb30044, and the same bench on the schematic
   in a scratch configuration that was not kept). The
   outputs, the set inputs and the pair's internal nodes are loaded unequally
   (outa 36.0 fF against outb 37.6 fF, seta_n 30.6 fF against setb_n 34.1 fF,
   pa 23.4 fF against pb 21.4 fF), because the valid, dec and resolved logic is
   not mirrored, and a and b couple unequally to latchb (-0.27 fF) and tail
   (-0.15 fF). The row is met with a wide margin, so the layout is kept;
   mirroring the logic is the next change to the latch.

Drawn bias at 1.1 V
   At the crossing corner tt, 27 C, 1.1 V the drawn bias stayed in its
   zero-current state 5 us after a 1 us ramp (iref -0.0009 uA, pbias 1.07 V,
   ready low), where the schematic started (0.876 uA). After a 100 us ramp it
   starts (0.852 uA). Every segment and trunk of the drawn bias adds wiring,
   and its start node carries about 47 fF, 10.7 fF of it to sense and 9.6 fF
   to readyb, against a start-up stack that supplies about 0.13 uA. The cause
   is not yet shown by a run. No row of the specification runs at 1.1 V, and
   the item is in ``signoff/pending``.

Drawn latch and bias in the whole circuit
   The ``.ci/run`` on 84ebefe gave every block its extraction in
   ``signoff/kazmon.toml`` and ended in ``SIGNOFF FAIL`` at ss, -40 C, 1.45 V.
   In 6 of the 9 collapse runs valid changed after the latch's release, so the
   collapse figure with the drawn latch was not measured at ss and ff. The
   model's latch block run did not resolve at -0.5 mV at ss, so model_agreement
   had no figure at 2 of 9 runs. The function bench at ss and code 0 counted
   one error, a plate edge before ready rose at 0.654 us. The drawn latch's
   outputs carry 36.0 and 37.6 fF of wiring, and in the drawn bias the met3
   trunks run side by side, so sense couples 33.3 fF to readyb and the start
   node about 47 fF in all. The latch bench and the start-up bench of the
   blocks' own configurations run at the sign-off corners too, but neither
   reaches the latch's valid timing or the sequencer's wait for ready. The
   whole-circuit configuration keeps the latch and bias schematics until the
   latch's outputs are redrawn short and the bias's nets are separated, and
   both stay in ``signoff/pending``. The same run also showed that with the
   code-3 fault planted the model's latch block run at ff found every decision
   high and gave no figure, so the fault was not counted as caught (Model latch
   sweep too narrow).

   With the drawn bias the collapse row fails at ss, -40 C and code 0. With the
   bias's extraction and the latch's schematic the collapse bench counted one
   deassertion against the limit of none (``signoff sim`` of collapse at
   ss_m40C_1v45 and code 0 on 84c99f3, in a scratch configuration that gave
   ``signoff/kazmon.toml`` the bias's layout and was not kept). The flag
   asserted at 1.473 V, but the decisions turned high again from 1.287 V while
   ready was still high, and the flag read clear for 1.2 us from 1.270 V. The
   ready output fell only at 1.245 V, where with the bias schematic it falls at
   1.327 V (the same command on ``signoff/kazmon.toml``), before the input pair
   stops deciding, and every decision after the assertion is low. With the
   latch drawn as well, the same command gave no figure, because valid changed
   after the latch's release. Other codes and corners were not run with the
   drawn bias alone.

Lift of B with the drawn switch block
   With the drawn switch block and preamplifier in the whole circuit the falling
   trip moved by about -2 mV at tt and ff and -6 to -8 mV at ss against the
   schematic blocks (the trip bench of the sign-off run on 861696a against the
   one on cf9fd0b), one to four decision steps. The extraction puts 1.029 fF
   between phi_bn and b against 0.112 fF between phi_an and a, most of it around
   the lift dummy Xlift_b, so B is lifted by its dummy and by that wiring
   together when sample B opens. Over a 150 fF sample and the gain from the rail
   to B - A (2.51 at tt, 1.75 at ss) that predicts -4.4 mV at tt and -5.1 mV at
   ss. The rows are met with room, so the block is kept; the next change to it
   sizes the lift dummy against the extraction, or gives A the same wiring
   without the device.

Model latch sweep too narrow
   The model's latch block run finds the latch's threshold by sweeping the
   difference that the samples hold, through the switch block, from -9 mV to
   +3 mV. With the drawn switch block the lift of B adds about 10 mV at the
   latch input, so in the ``.ci/run`` on e2c85f8 every decision was high at 7
   of the 9 model runs and 2 of the 3 model_ripple runs, which gave no figure,
   and with no clean model_ripple figure the planted code-3 fault could not be
   counted as caught. The sweep now runs from -27 mV to +3 mV in 1 mV steps.
