# Kazmon

Kazmon is a brown-out monitor for the 1.8 V analog rail of an optical-link
transceiver on SKY130. It runs from the rail that it watches and asserts its
flag when the rail falls below one of sixteen thresholds, 1.500 V to 1.725 V in
15 mV steps, set by four static pins. The flag stays asserted as the rail
collapses to 1.1 V. There is no trim.

A floating-gate PMOS pair compares the rail with a 1.2 V reference through a
ratio of MIM capacitors. In the reset phase of every 5 MHz cycle the gates are
auto-zeroed with the preamplifier in unity feedback, and in the compare phase the
plates move to the rail and the reference, so the gates differ by
k1 x VDD - k2 x Vref. A StrongARM latch decides, and the sequencer asserts the
flag after three low decisions in a row and clears it after three high ones.
While the flag is asserted a hysteresis unit raises the threshold by 30 mV.

The floating-gate core (the MIM array and the input pair) is drawn, passes DRC
and LVS, and every whole-circuit bench simulates its extracted netlist. The
other blocks are transistors and kit cells with estimated wire loads. A
real-number SystemVerilog model, fed by block runs at each corner, is held to
the transistors' trip point, and the sequencer's RTL has its own testbench, a
reset test and a route through the kit's stock OpenROAD flow. Every row of the
specification is met. Two targets are not: the simulation cost of the sign-off
run, and the noise budget of the trip point, which is out of reach. Both stay
in `signoff/pending` with their best figures, beside the four blocks still to
be drawn (kazmon_switches, kazmon_ota, kazmon_latch and kazmon_bias).

You need `signoff`, the sign-off command that this project is judged by. Only a
run whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is in `signoff/pending`.

## Block diagram

```
 vdd (monitored rail and supply)
  |
  +-- kazmon_bias ----- pbias, nbias, vaz, ready -----------------------+
  |                                                                     |
  +-- kazmon_switches - rail, reference, code, hysteresis and bias      |
  |        |            plates, gate reset, samples A and B             |
  |        v                                                            v
  +-- kazmon_core ----- fgr, fgf (MIM array) -> PMOS pair ---> kazmon_ota --> out
  |   (drawn)                                                   |
  |                                 sample A, sample B <--------+
  +-- kazmon_latch ---- StrongARM and SR latch <-- A, B
  |        | dec, valid
  +-- kazmon_seq ------ phases, three-in-a-row filter, flag --> brownout_n
           ^ clk, rst_n, code[3:0], ready
           | start, taps k1 to k5
  +-- kazmon_delay ---- five steps starved by the bias's mirrors (pbias, nbias)
```

| Block | Source | Contents |
|---|---|---|
| kazmon_bias | `spice/kazmon_bias.spice` | Beta multiplier on res_high_po with start-up, mirrors, the vaz replica and the ready replica |
| kazmon_core | `spice/kazmon_core.spice`, `layout/kazmon_core.py` | MIM gate array with dummies and the PMOS input pair. The netlist is written by `spice/gen_core.py` and the layout by the gdstk script |
| kazmon_ota | `spice/kazmon_ota.spice` | Two-stage OTA with Miller capacitor, nulling resistor, output hold and a restore of its first stage at the start of reset |
| kazmon_switches | `spice/kazmon_switches.spice` | Gate reset switches, samples A and B, plate switches |
| kazmon_latch | `spice/kazmon_latch.spice` | PMOS-input StrongARM, SR latch with dec and valid |
| kazmon_delay | `spice/kazmon_delay.spice` | Five-step delay line, each step an inverter starved by one pbias and one nbias unit into a 4.8 fF MIM capacitor, squared by an inv_1 |
| kazmon_seq | `rtl/kazmon_seq.sv` | Phases decoded from the delay line's taps, filter and flag, synthesised to sky130_fd_sc_hd |
| kazmon | `spice/kazmon.spice` | Top level with a zero-volt source in each block's supply and estimated wire loads |

## Timing

Each step of the delay line in kazmon_delay is an inverter whose PMOS and
NMOS are each starved by one bias unit (a mirror of pbias and of nbias, about
1 uA at tt). It ramps a 4.8 fF MIM capacitor and the input of an inv_1 that
squares the step, so taps k1 to k5 follow each clock edge one step apart. The
sequencer sends its buffered clock into the line (start) and decodes the
phases from the taps:

| Edge | Rising clock edge (compare) | Falling clock edge (reset) |
|---|---|---|
| clk | phi_r falls, the gates float | B is taken (phi_b falls), clr clears valid |
| k1 | phi_h rises, the OTA output is held | clr falls, latch rises, the StrongARM evaluates alone |
| k2 | input plates rise (phi_c), A is taken, B tracks | bias plates rise (phi_cb falls) |
| k3 | bias plates fall (phi_cb) | input plates fall (phi_c) |
| k4 | | phi_r and phi_g rise, the gates are reset and the OTA's first stage is restored |
| k5 | phi_h falls, the OTA integrates | latch and phi_g fall, then A tracks again |

The output is held for three steps after the input plates rise, so that the
reference plates have settled before the OTA integrates, even through a
3 kOhm reference source (see Reference source impedance below).

A step lasts 6.5 ns at tt, 12.1 ns at ss, -40 C and 1.45 V and 3.8 ns at ff,
125 C and 1.98 V on the rising edge (t_no in the trip bench at code 8), and
5.2, 9.3 and 3.4 ns on the falling edge. A step follows the bias's reference
current, which is lowest at ss and cold, so the spread from ss to ff is
wider than a kit gate's. The bias plates fall through a resistor in about
3 ns at ss with the drawn plates' load.

### While ready is low

A step moves its ramp only with bias current, so the line stops while the
bias is dead, and ready is low then too. At power-up the taps hold the
levels that they took as the rail rose (k4 high), so phi_r stays low, and
the plates, the hold and the latch do not switch. The line starts once the
reference current has built up, one or two cycles before ready rises, and
from then on every phase runs as in the table above. Every decision counts
low while ready is low, whatever the latch holds, so the flag stays
asserted throughout. The function bench at code 8 shows it at each corner
(`signoff sim signoff/kazmon.toml function --corner X --at code=8` on
05132d7):

| Corner | ready rises (us) | Plate edges before ready | Flag clear before ready (time points) | Missed checkpoints |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | 2.26 | 2 | 0 | 0 |
| ss, -40 C, 1.45 V | 3.01 | 3 | 0 | 0 |
| ff, 125 C, 1.98 V | 1.79 | 2 | 0 | 0 |

At each corner the first of these plate edges comes as the rail rises (at
0.47, 0.61 and 0.27 us), before the line has any current.

## Results

Every figure below comes from one run, `signoff run signoff/kazmon.toml` as
`make check` calls it from `.ci/run` on a clean clone of cf9fd0b on
2026-12-26, whose last line for each configuration was `SIGNOFF PASS`. Only
such a last line signs the monitor off. The run before it, on d21d7ea,
ended in `SIGNOFF FAIL` on the row model_agreement at ss alone: the model's
latch block run gave each decision 80 ns, less than the 96 ns that the latch
stays high with the starved delay line at ss, so every sample after the
first was taken with the latch still set. The block run now gives each
decision at least 45 ns plus five steps (model/blocks.py), which left tt
and ff unchanged. Every other figure of the run on cf9fd0b is the same as in
the run on d21d7ea to the digits that the tables below print, and each
bench took the same number of time points, since the circuit, the benches
and the options did not change between them.

Every transistor bench in it simulates the extracted core
(`build/signoff/kazmon/netlists/kazmon_core.spice`, capacitance only) with the
other blocks as schematics and estimated wire loads, with gear steps at
reltol 1e-4. signoff's own table calls these figures "met on the schematic",
which is wrong for the core (see `signoff/pending`). The model rows come from
the real-number model fed by block runs of the same netlists, the logic rows
from the RTL in Icarus, and the flow rows from the routed sequencer. Each cell
gives the range over codes 0, 8 and 15, or over the code that the row names.

| Row | Limit | Bench | Netlist | tt, 27 C, 1.80 V | ss, -40 C, 1.45 V | ff, 125 C, 1.98 V |
|---|---|---|---|---|---|---|
| Trip error (mV) | -20 to 20 | trip | extracted core | -0.78 to 1.18 | 1.30 to 3.26 | -0.76 to 1.18 |
| Trip error, mean +/- 3 sigma of 20 mismatch samples (mV) | -25 to 25 | trip | extracted core | -5.61 to 7.40 | not run | not run |
| Trip error, stretch (mV) | -10 to 10 | trip | extracted core | -0.78 to 1.18 | 1.30 to 3.26 | -0.76 to 1.18 |
| Hysteresis (mV) | 20 to 40 | hysteresis | extracted core | 31.01 to 33.02 | 29.10 to 31.12 | 30.97 to 32.97 |
| Response to a 1.65 V to 1.45 V step, code 8 (ns) | at most 1000 | step | extracted core | 696.5 | 697.2 | 696.1 |
| False trips, 1.70 V with 60 mVpp at 20.3 MHz, code 7 | 0 | ripple | extracted core | 0 | 0 | 0 |
| Deassertions as the rail collapses to 1.1 V | 0 | collapse | extracted core | 0 | 0 | 0 |
| Supply current (uA) | at most 80 | current | extracted core | 54.1 to 54.7 | not run | not run |
| Function errors through power-up and a dip | 0 | function | extracted core | 0 | 0 | 0 |
| OTA phase margin in unity feedback (deg) | at least 60 | ota_loop | schematic | 71.8 | 69.8 | 66.5 |
| Reference current after a 1 us or 100 us ramp (uA) | at least 0.5 | startup | schematic | 1.03 | 0.73 | 1.39 |
| Model trip point less the transistors' (mV) | -5 to 5 | model | model, extracted core | -1.75 to +0.21 | -1.88 to +0.06 | -1.73 to +0.22 |
| Model false trips, 1.70 V with 60 mVpp at 20.3 MHz, code 7, 10,000 decisions | 0 | model_ripple | model | 0 | 0 | 0 |
| Failed checks of the sequencer's testbench | 0 | logic | RTL | 0 of 31,179 | not run | not run |
| Sequencer outputs unknown after reset | 0 | logic | RTL, kit models | 0 of 20 | not run | not run |
| Detailed-route and antenna violations | 0 | flow | routed | 0 | not run | not run |
| Worst setup or hold slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | flow | routed | 0.280 | not run | not run |
| Response to a step to 1.45 V, code 15 (ns) | at most 1000 | deep_step | extracted core | 696.5 | 697.2 | 696.1 |
| Deassertions in 5 us at 1.45 V, code 15 | 0 | deep_step | extracted core | 0 | 0 | 0 |

The trip at code 8 moved on purpose, from -2.87, -2.79 and -2.95 mV at tt, ss
and ff (`make trip-codes` on e69286a) to -0.78, +3.26 and +1.18 mV, because
the preamplifier's output is now held until k5 (Timing). The hysteresis
moved by up to 2 mV with it.

The datasheet comes from the sign-off run on cf9fd0b. Its trip point over
every code was made again with `make trip-codes` on db182c8, whose circuit
is that of cf9fd0b, with edits to the README and the design notes not yet
committed (the record calls it db182c8-dirty): every code at every corner
lies within -0.80 to +3.30 mV. `make crossings-blocks` was made again in the
same way and gave the figures of its record to the printed digit (Crossing
corners, kickback and noise). The crossing corners' whole-circuit runs were made again on
5cec5eb and met every row (Crossing corners, kickback and noise,
Whole-circuit results with the starved delay line). The noise estimate, made
again on 24128c9 (`make noise-estimate`), gave the same 0.96, 0.72 and
1.24 mV rms at tt, ss and ff, because its bench holds the phases still,
contains no delay line and weights a fixed 80 ns compare window. With the
hold ending at k5 the window is shorter (about 68 ns at tt and 39 ns at ss),
which the bench does not yet follow. The model's ripple map was made again
on bedefc6 (`make ripple-map`): at code 7 on the 1.70 V rail the model trips
only on ripple at 5 MHz, now from 228 mVpp against 273 mVpp before, and on
the 1.62 V rail at 20.3 MHz from 146 mVpp against 260 mVpp, because the
shorter compare window averages the rail over less time (Ripple map of the
model).

The logic and flow rows run once, at the tt column, because no process corner
changes an RTL simulation, and the flow closes the kit's slow
(ss_n40C_1v44) and fast (ff_100C_1v95) Liberty corners inside its own run.
The three planted faults of `signoff/kazmon.toml` (a Miller capacitor to
ground, the code-3 plate switch on code bit 2's enable, and the filter
clearing on two high decisions) each failed their row in the same run. The
fourth, a pair of code-3 units drawn on code 2, belongs to
`signoff/kazmon_core.toml` and failed its row in the same `.ci/run`.

The mismatch row runs at tt alone, as the specification's row sets it. Its
samples' mean and standard deviation are -0.02 and 1.86 mV at code 0, +0.34
and 1.52 mV at code 8, and +1.09 and 2.10 mV at code 15.

The last two rows are the project's own, for a step far below the highest
threshold. The trip point is read at the decisions of a 10 mV/us ramp, which
are 2 mV apart, so trip errors lie about 2 mV apart.

`signoff run signoff/kazmon_core.toml` in the same `.ci/run` on cf9fd0b
passed every check of the drawn core (`SIGNOFF PASS`): zero DRC errors in
KLayout and Magic, an LVS match, and its core row on the extracted netlist:

| Row | Limit | tt, 27 C, 1.80 V | ss, -40 C, 1.45 V | ff, 125 C, 1.98 V |
|---|---|---|---|---|
| Core trip error, extracted core (mV) | -20 to 20 | 0.64 to 1.27 | 0.42 to 0.93 | 0.87 to 1.84 |

## Drawn core

Each gate has its own block of 11 x 19 sites on a 3.3 um pitch, and the fgf
block is the mirror image of the fgr block. Every group is made of pairs of
sites that are point-symmetric about its block's centre, so `make layout` prints
a centroid offset of 0.000 um in both axes for every group, and code 0 takes the
centre site of the fgf block. A ring of 86 dummies surrounds the array. Each
gate's met4 straps run over its own units only, with the same pad on every unit.

At the trip both gates return to their reset levels, so only a gate's coupling
to a plate that moves shifts the trip, by the plate's move times the coupling
over the 80 bias units. `python3 -m measure.core` reads the couplings from the
extracted netlist:

| Gate | Plate | Coupling (fF) | Shift, code 0 (mV) | Shift, code 8 (mV) | Shift, code 15 (mV) |
|---|---|---|---|---|---|
| fgr | prail | 33.297 | -114.66 | -123.83 | -131.86 |
| fgr | pbp | 33.769 | +116.28 | +125.59 | +133.73 |
| fgr | pref | 0.147 | -0.41 | -0.41 | -0.41 |
| fgr | pc0 to pc3, phys | 0.000 | 0 | 0 | 0 |
| fgf | prail | 0.055 | +0.19 | +0.20 | +0.22 |
| fgf | pbp | 33.630 | -115.81 | -125.07 | -133.18 |
| fgf | pref | 41.698 | +114.87 | +114.87 | +114.87 |
| fgf | pc0 | 0.462 | 0 | 0 | +1.27 |
| fgf | pc1 | 0.867 | 0 | 0 | +2.39 |
| fgf | pc2 | 1.729 | 0 | 0 | +4.76 |
| fgf | pc3 | 3.422 | 0 | +9.43 | +9.43 |
| fgf | phys | 0.912 | 0 | 0 | 0 |
| both | sum | | +0.47 | +0.78 | +1.22 |

The table is for the extracted netlist of the sign-off run
(`build/signoff/kazmon_core/netlists/kazmon_core.spice`) with a tt unit and the
flag clear, so the hysteresis plate does not move. The groups' own couplings
are large because every strap crosses its units' bottom plates, and they cancel
between the groups that balance each other. The predicted sums agree with the
core row's move from the schematic to the extracted netlist (the drawn core's
document, Checks).

The full tables, the routing and the planted layout fault are in the drawn
core's document, `doc/layout.rst`, with a picture of the layout and of the unit
allocation.

## Supply current

The supply current at tt, 1.8 V and 27 C is measured over ten clock periods
with the flag clear, and each block's share through the zero-volt source in
its supply, in the current bench of the sign-off run on cf9fd0b (Results).
The last column is the sign-off run on da16f88, with the nand3_1 delay line,
whose current was part of the sequencer's share.

| Block | Code 0 (uA) | Code 8 (uA) | Code 15 (uA) | Budget (uA) | Code 8 before (uA) |
|---|---|---|---|---|---|
| kazmon_bias | 7.82 | 7.82 | 7.82 | | 7.82 |
| kazmon_ota | 28.57 | 28.56 | 28.54 | | 28.70 |
| kazmon_switches (plates and samples) | 13.41 | 13.47 | 13.57 | | 13.55 |
| kazmon_latch | 1.13 | 1.14 | 1.16 | | 1.13 |
| kazmon_seq | 1.92 | 2.02 | 2.33 | | 16.93 with kazmon_delay |
| kazmon_delay | 1.27 | 1.26 | 1.27 | at most 1.3 | |
| kazmon_seq with kazmon_delay | 3.19 | 3.28 | 3.59 | at most 3.7 | 16.93 |
| Whole monitor | 54.11 | 54.27 | 54.68 | at most 55 | 68.13 |

The OTA carries the largest share because its second stage drives the gate
array and sample A in the reset phase. The delay line's share includes the
charge of its five ramps, its squarers' crowbar current and the taps' loads
in the sequencer's phase gates.

## Simulation time

Two runs of the whole `.ci/run` were made on clean clones of cf9fd0b on
2026-12-26, each with an empty HOME:

| Run | Wall time (min) | CPU, user and system (s) | Last lines |
|---|---|---|---|
| 8 cores | 37.9 | 15,783 (15,690 and 93) | `SIGNOFF PASS` for both configurations |
| held to 2 cores (`taskset -c 0,1`) | 130.6 | 15,414 (15,324 and 90) | `SIGNOFF PASS` for both configurations |

Both figures come from `/usr/bin/time`. During the 8-core run `make build`
and two copies of `make time-points` ran in another checkout at the lowest
priority (`nice -n 19`). During the run held to two cores `make
trip-codes` and `make crossings-blocks` ran held to the other six cores
(`taskset -c 2-7`, `nice -n 10`); only short commands such as `make
datasheet` ran without a core set. Against the
targets of 9,000 s of CPU and 90 minutes held to two cores both are missed,
and the run held to two cores does not land within CI's 120 minutes
either. The row simulation_cost stays open in `signoff/pending`.

The same `.ci/run` on d21d7ea took 130.8 minutes and 56,565 s of CPU on this
machine in an earlier session, for the same time points in every bench: a
time point of the trip bench then cost 16.5 ms on average, against 4.9 ms
in the run on cf9fd0b and in the run on da16f88. The machine, not the
circuit, made that difference, so CPU figures from different sessions
compare only through their time points. Each bench's share in both
runs, from ngspice's total elapsed time in each run's log (`python3
scripts/run_cost.py build/signoff/kazmon`), which counts the time that a
run waits for a core too, so the sum can exceed the CPU:

| Bench | Runs | Simulated time each (us) | ngspice time, 8 cores (s) | ngspice time, 2 cores (s) | Time points |
|---|---|---|---|---|---|
| trip | 69 | 2.9 to 3.7 | 5,569 | 5,226 | 1,141,424 |
| collapse | 9 | 22.9 | 4,874 | 4,497 | 949,585 |
| hysteresis | 9 | 9.5 to 9.9 | 2,015 | 1,852 | 423,989 |
| function | 9 | 8.0 | 1,279 | 1,252 | 292,980 |
| model (block runs and the trip deck on the transistors) | 9 | about 5 | 886 | 887 | 145,848 |
| deep_step | 3 | 6.0 | 392 | 393 | 85,768 |
| ripple | 3 | 5.0 | 348 | 327 | 75,950 |
| current | 3 | 3.2 | 230 | 225 | 47,698 |
| step | 3 | 3.1 | 206 | 214 | 44,939 |
| model_ripple (block runs) | 3 | about 2 | 68 | 69 |  |
| startup | 6 | block | 13 | 13 |  |
| faults (ota_loop, model_ripple and logic again) | 3 |  | 103 (signoff's figure) | 153 (signoff's figure) |  |
| Sum of ngspice time |  |  | 15,882 | 14,953 |  |

The trip bench at code 8 and tt took 17,183 points against 20,251 in the
run on da16f88, and 94.7 s against 98.6 s: the starved line saves points but
costs more Newton iterations a point (the design notes, Starved line takes
more Newton iterations a time point).

In the run on da16f88 the trip deck stopped when the flag asserted on its ramp,
and the hysteresis deck when the flag cleared on its up-ramp. They now stop
just after the clock edge that registers the decision giving their figure,
and the function bench no longer holds the rail between its checkpoints. The
design notes (Benches stopped at their figure) give the time points before
and after. On the machine of the run on da16f88 a whole-circuit transient at
tt cost 21 to 24 s of CPU per simulated microsecond, against 12 s: the trip
bench at code 8 took 98.6 s for 4.05 us and 20,251 time points there, 86.9 s
in the run on fb4f74c, and 89.0 s in that run held to two cores (the design notes,
Simulation cost after a fourth attempt, and Where the time points go). The first cut's sequencer cost 26 to 32 s. Looser
simulator settings reach 9.5 s, but with them a StrongARM or a kit flip-flop
settled in its other state across one time step, so the configuration keeps
gear steps at reltol 1e-4 with the default step control. The design notes give
each attempt. `make time-points` counts the whole circuit's time points with
each block held still in turn: an edge costs ngspice about as many points
whatever its speed, and the count follows the twelve clusters of edges that the
clock and the five delay taps make each cycle, so cheaper delay steps or slower
drivers leave it within 2 % (the design notes, Where the time points go, block
by block). On the starved line the copy as built needs 15,198 time points
against 15,142 with the nand3_1 line (the design notes, On the starved delay
line). `make profile` runs the sequencer alone for 4 us at tt: 12.6 s
and 4,607 time points with the nand3_1 line (one run, reltol 1e-3, 2 ns steps,
with seven other runs on the machine), against 48 to 109 s and 10,997 time
points with the 24 delay cells. With the starved line and the bias it takes
3,356 time points, but more iterations for each (the design notes, Starved
line takes more Newton iterations a time point).

The delay line gives these intervals in the trip bench at code 8. "Before"
is the line of nand3_1 steps into 330 fF, from the sign-off run on da16f88, and
"after" the starved line, from the sign-off run on cf9fd0b:

| Interval or level | ss, -40 C, 1.45 V before | after | ff, 125 C, 1.98 V before | after |
|---|---|---|---|---|
| phi_c rises to phi_cb rises, t_no (ns) | 5.41 | 12.13 | 2.90 | 3.85 |
| phi_r falls to phi_c rises (ns) | 11.53 | 25.63 | 6.11 | 7.98 |
| phi_h rises to phi_c rises (ns) | 5.87 | 12.79 | 3.13 | 4.02 |
| phi_cb falls to phi_c falls (ns) | 5.53 | 9.26 | 2.52 | 3.43 |
| phi_c falls to phi_r rises (ns) | 5.31 | 8.87 | 2.33 | 3.17 |
| Lowest fgr (V) | 0.298 | 0.332 | 0.524 | 0.552 |
| Lowest fgf (V) | 0.277 | 0.317 | 0.391 | 0.552 |

The lowest gate levels "before" come from the sign-off run on 06739b6, whose
trip deck ran its whole ramp; the present deck stops at the trip. Every
interval grew, so no plate ordering lost time.

### Reference source impedance

The reference plates charge through vref's source while the OTA output is
held, and B - A integrates whatever of their rise is left when the hold
ends. The hold therefore lasts three steps past the input plates' rise. The
trip at code 8 through 1 kOhm and 3 kOhm (`signoff sim signoff/kazmon.toml
trip --corner X --samples 0 --at code=8 --at source_ohms=1000,3000` on
05132d7):

| Corner | 1 kOhm (mV) | 3 kOhm (mV) | Moved (mV) |
|---|---|---|---|
| tt, 27 C, 1.80 V | -0.78 | -0.78 | 0.0 |
| ss, -40 C, 1.45 V | +3.26 | +3.26 | 0.0 |
| ff, 125 C, 1.98 V | +1.18 | -2.81 | -4.0 |

The trip is read at the latch instant of the first low decision on a ramp
of 2 mV per decision, so each figure carries that step. With the hold
ending at k4, 3 kOhm moved the trip at tt by -6.0 mV. The longer hold also
moved the 1 kOhm trip at code 8 on purpose, from -2.87, -2.79 and -2.95 mV
at tt, ss and ff (`make trip-codes` on e69286a), because it removes most of
the settling error that 1 kOhm left.

`make vref-source` runs the same bench at 0.3, 1, 3 and 10 kOhm at the three
corners and once with 20 pF at the pin, and writes the record that the
datasheet's reference note draws (`doc/datasheet_vref_source.csv`, on
e9fb276 with README edits not yet committed, which the record calls
e9fb276-dirty). At code 8:

| Corner | 0.3 kOhm (mV) | 1 kOhm (mV) | 3 kOhm (mV) | 10 kOhm (mV) |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | +1.22 | -0.78 | -0.78 | -20.77 |
| ss, -40 C, 1.45 V | +3.26 | +3.26 | +3.26 | below -25 |
| ff, 125 C, 1.98 V | +1.19 | +1.18 | -2.81 | below -25 |

"Below -25" means that no decision was low on the ramp down to the threshold
minus 25 mV. With 20 pF at the pin and 1 kOhm in series the trip at tt reads
-10.77 mV, against -0.78 mV without the capacitor, so a capacitor at the pin
hurts more than it helps.

## Real-number model

`model/kazmon_model.sv` models the monitor in real numbers around the real
sequencer, for records too long for the transistors. Each cycle's gate
difference is k1 x VDD - k2 x Vref plus a residual offset, built from one
coefficient for each plate group, and a one-pole preamplifier integrates it
over the compare window before the latch decides. Its parameters come from
short block runs of the extracted core, the OTA, the switches, the latch, the
bias and the delay line at the bench's own corner. The model, its parameter
table and its benches are described in `doc/model.rst`, and the model's
false-trip boundary over ripple frequency, phase and amplitude in
`doc/ripple_map.rst` (`make ripple-map`).

The model's trip point lies within 2 mV of the transistors' at codes 0, 8 and
15 at every corner, and the model counts no false trip in 10,000 decisions at
the ripple condition at any corner (Results). A model run costs about 24 s of
CPU in block runs and 83 to 97 s in the trip bench's deck on the transistors,
and a ripple run about 22 s in block runs and 12 s in Icarus.

## Sequencer logic

The sequencer's RTL is checked in Icarus around the real-number model, and it
goes through the kit's stock OpenROAD flow (sky130hd, slow and fast corners
with a 5 % derate). Both run as command benches of `signoff/kazmon.toml` at
one corner, because no process corner changes them. The testbench, the reset
test and the flow's settings are described in `doc/sequencer.rst`.

## Getting started

You need ngspice, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with pytest, gdstk and matplotlib, Magic,
KLayout, the sky130A PDK under `$PDK_ROOT`, and `signoff`. `.ci/run` installs
the Python packages and runs `make check`, which is the project's test
command.

| Command | What it does |
|---|---|
| `make demo` | Simulates the monitor at tt through a dip below its threshold and prints each edge of the flag |
| `make check` | Builds the sizing tables, the sequencer netlist and the core's GDS, runs the tests of the project's scripts, and runs `signoff` on every configuration in `signoff/` |
| `make layout` | Writes `build/kazmon_core.gds` and prints each group's centroid offset |
| `make profile` | Runs the sequencer alone for 4 us at tt and prints its transient time |
| `make time-points` | Counts the whole circuit's time points at tt with each block held still in turn, and books each cycle's points to the block whose node moves (outside CI) |
| `make crossings` | Runs each block's shortest bench at the crossing corners (outside CI) |
| `make review` | Runs the kickback bench and the noise estimate at the three corners (outside CI) |
| `make latch-edge`, `make deep-step-mismatch` | The latch-edge and deep-step review runs (outside CI) |
| `make ripple-map` | Sweeps the model over rail ripple at each corner and writes `doc/ripple_map.rst` and its plot (outside CI) |
| `make logic`, `make flow` | Runs the sequencer's testbench and reset test in Icarus, or the stock flow, outside `signoff` |
| `make datasheet RUN=build/signoff/kazmon` | Writes the datasheet's tables and curves from a sign-off run |
| `make vref-source` | Runs the trip bench at code 8 through 0.3 to 10 kOhm of reference source and with 20 pF at the pin, and records it for the datasheet (outside CI) |
| `python3 scripts/run_cost.py build/signoff/kazmon` | Sums each bench's ngspice time and time points from a sign-off run |
| `make trip-codes`, `make noise-estimate` | The trip point at all sixteen codes and the noise estimate at the three corners, recorded for the datasheet (outside CI) |

While you work on one block, `signoff sim signoff/kazmon.toml BENCH --corner
tt_27C_1v80` runs one testbench at one corner.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd | supply | 1.1 V to 1.98 V | Monitored rail and supply of every block |
| vss | ground | 0 V | Ground |
| vref | input | 1.2 V | Reference, through up to 1 kOhm |
| clk | input | 0 to vio | 5 MHz clock, 50 % duty |
| rst_n | input | 0 to vio | Low resets the sequencer and asserts the flag |
| code0 to code3 | input | vss or vdd | Threshold 1.500 V + 15 mV x code |
| brownout_n | output | 0 to vdd | Low while the flag is asserted |

The flag is active low because a low level can still be read by a 1.8 V domain
when the rail is at 1.1 V.

## Documents

The datasheet, `doc/datasheet.rst`, gives the pins, the operating conditions,
the characteristics and the curves, and `make datasheet` writes its tables and
figures from a sign-off run.

The documents in `doc/` are the design review (each finding of the reviews of
the plan with its fix, its test and its status), the design notes (each failure
met while the blocks were designed, with its cause and fix), the drawn core,
the crossing corners with the kickback and noise benches, the latch-edge and
deep-step runs, the real-number model and its ripple map, and the sequencer's
testbench and flow.
