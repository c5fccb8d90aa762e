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

Every analog block is drawn: the floating-gate core (the MIM array and the
input pair), the switch block, the preamplifier, the latch and the bias. Each
has its own gdstk script on one shared layout kit, and passes DRC, LVS and a
row on that block alone in its own configuration. Every whole-circuit bench
simulates the capacitance-only extractions of the core, the switch block and
the preamplifier. The drawn latch and bias fail whole-circuit rows at ss, so
their schematics stand in until both are redrawn. The drawn latch resolves too
late for its valid flag. With the drawn bias the collapse row fails at ss,
-40 C and code 0, because ready falls below the rail at which the input pair
stops deciding, and one plate edge came through before ready (the design notes,
Drawn latch and bias in the whole circuit). The sequencer and the delay line
are kit cells and transistors, and the routes between the blocks carry
estimated wire loads. A real-number SystemVerilog model, fed by block runs at
each corner, is held to the transistors' trip point, and the sequencer's RTL
has its own testbench, a reset test and a route through the kit's stock
OpenROAD flow. With the latch and bias schematics, every row of the
specification is met. Not met are the simulation cost of the sign-off run, the
noise budget of the trip point, which is out of reach, the drawn latch and bias
in the whole circuit, and the drawn bias's start-up at the 1.1 V crossing
corner after a 1 us ramp. All stay in `signoff/pending` with their best
figures.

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
asserted throughout if rst_n is released on a rail above 1.1 V (the
datasheet, Power-up and collapse). The function bench at code 8 shows it at
each corner (`signoff sim signoff/kazmon.toml function --corner X --at code=8` on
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
`make check` calls it from `.ci/run` on a clean clone of 861696a on
2026-12-27, whose last line for each configuration was `SIGNOFF PASS`. Only
such a last line signs the monitor off.

Every transistor bench in it simulates the capacitance-only extractions of the
core, the switch block and the preamplifier
(`build/signoff/kazmon/netlists/kazmon_core.spice`, `kazmon_switches.spice` and
`kazmon_ota.spice`), with the bias, the latch, the delay line and the sequencer
as schematics and kit cells, the routes between blocks as estimated wire loads,
and gear steps at reltol 1e-4. signoff's own table calls these figures "met on
the schematic", which is wrong for the three drawn blocks (see
`signoff/pending`). The model rows come from the real-number model fed by block
runs of the same netlists, the logic rows from the RTL in Icarus, and the flow
rows from the routed sequencer. Each cell gives the range over codes 0, 8 and
15, or over the code that the row names.

| Row | Limit | Bench | Netlist | tt, 27 C, 1.80 V | ss, -40 C, 1.45 V | ff, 125 C, 1.98 V |
|---|---|---|---|---|---|---|
| Trip error (mV) | -20 to 20 | trip | core, switches and OTA extracted | -2.82 to -2.73 | -6.70 to -4.74 | -2.81 to -0.86 |
| Trip error, mean +/- 3 sigma of 20 mismatch samples (mV) | -25 to 25 | trip | core, switches and OTA extracted | -10.82 to 4.58 | not run | not run |
| Trip error, stretch (mV) | -10 to 10 | trip | core, switches and OTA extracted | -2.82 to -2.73 | -6.70 to -4.74 | -2.81 to -0.86 |
| Hysteresis (mV) | 20 to 40 | hysteresis | core, switches and OTA extracted | 31.01 to 31.02 | 29.10 to 31.12 | 30.97 to 32.97 |
| Response to a 1.65 V to 1.45 V step, code 8 (ns) | at most 1000 | step | core, switches and OTA extracted | 696.5 | 697.2 | 696.1 |
| False trips, 1.70 V with 60 mVpp at 20.3 MHz, code 7 | 0 | ripple | core, switches and OTA extracted | 0 | 0 | 0 |
| Deassertions as the rail collapses to 1.1 V | 0 | collapse | core, switches and OTA extracted | 0 | 0 | 0 |
| Supply current (uA) | at most 80 | current | core, switches and OTA extracted | 55.4 to 57.1 | not run | not run |
| Function errors through power-up and a dip | 0 | function | core, switches and OTA extracted | 0 | 0 | 0 |
| OTA phase margin in unity feedback (deg) | at least 60 | ota_loop | OTA and core extracted | 71.8 | 69.1 | 66.8 |
| Reference current after a 1 us or 100 us ramp (uA) | at least 0.5 | startup | schematic | 1.03 | 0.73 | 1.39 |
| Model trip point less the transistors' (mV) | -5 to 5 | model | model, core, switches and OTA extracted | -1.84 to +0.25 | +2.11 to +4.06 | -1.69 to +0.27 |
| Model false trips, 1.70 V with 60 mVpp at 20.3 MHz, code 7, 10,000 decisions | 0 | model_ripple | model | 0 | 0 | 0 |
| Failed checks of the sequencer's testbench | 0 | logic | RTL | 0 of 31,179 | not run | not run |
| Sequencer outputs unknown after reset | 0 | logic | RTL, kit models | 0 of 20 | not run | not run |
| Detailed-route and antenna violations | 0 | flow | routed | 0 | not run | not run |
| Worst setup or hold slack, slow and fast Liberty, 5 % derate (ns) | at least 0 | flow | routed | 0.280 | not run | not run |
| Response to a step to 1.45 V, code 15 (ns) | at most 1000 | deep_step | core, switches and OTA extracted | 696.5 | 697.2 | 696.1 |
| Deassertions in 5 us at 1.45 V, code 15 | 0 | deep_step | core, switches and OTA extracted | 0 | 0 | 0 |

The model's trip point at ss now lies 2.1 to 4.1 mV above the transistors',
against -1.9 to +0.1 mV in the run on cf9fd0b, so the model follows only part
of the trip's move at ss with the drawn switch block. Which part it misses is
not traced yet.

The falling trip moved by about -2 mV at tt and ff and by -6 to -8 mV at ss
from the run on cf9fd0b (-0.78 to 1.18, 1.30 to 3.26 and -0.76 to 1.18 mV),
where only the core was extracted. Most of it is the drawn switch block's lift
of B (Drawn blocks, and the design notes, Lift of B with the drawn switch
block). The supply current rose by 1.3 to 2.4 uA, in the switch block's plate
charge and in the sequencer, which now drives the extracted switch block's
phase inputs (Supply current).

Two runs came before it in this step. The `.ci/run` on 84ebefe, with all five
blocks extracted, ended in `SIGNOFF FAIL` at ss: the drawn latch resolved too
late for its valid flag in six collapse runs and in the model's latch block
run, and the drawn bias let one plate edge through before ready in the function
bench (the design notes, Drawn latch and bias in the whole circuit). The
`.ci/run` on e2c85f8, with the latch and bias as schematics, met every row
that it measured but gave no model figure at 7 of 9 model runs and 2 of 3
model_ripple runs, because the model's latch block run swept B - A only from
-9 mV and the drawn switch block's lift put every decision high; with no clean
model_ripple figure the planted code-3 fault could not be counted. The sweep
now starts at -27 mV (the design notes, Model latch sweep too narrow). Every
figure of the table above outside the model rows is the same in the runs on
e2c85f8 and 861696a.

The datasheet comes from the sign-off run on 861696a (`make datasheet`). Its
trip point over all sixteen codes comes from `make trip-codes` on db182c8, with
only the core extracted, and its noise estimate and reference-source curve from
the earlier runs that the datasheet names; none of the three was made again on
the drawn blocks.

The logic and flow rows run once, at the tt column, because no process corner
changes an RTL simulation, and the flow closes the kit's slow
(ss_n40C_1v44) and fast (ff_100C_1v95) Liberty corners inside its own run.
The three planted faults of `signoff/kazmon.toml` (a Miller capacitor to
ground and the code-3 plate switch on code bit 2's enable, each patched into
its block's schematic and layout script and built with `make layout`, and the
filter clearing on two high decisions) each failed their row in the same run.
The Miller fault is planted in `signoff/kazmon_ota.toml` too, and the fourth,
a pair of code-3 units drawn on code 2, belongs to `signoff/kazmon_core.toml`;
both failed their rows in the same `.ci/run`.

The mismatch row runs at tt alone, as the specification's row sets it. Its
samples' mean and standard deviation are -3.12 and 2.57 mV at code 0, -2.36
and 1.91 mV at code 8, and -2.01 and 2.19 mV at code 15.

The last two rows are the project's own, for a step far below the highest
threshold. The trip point is read at the decisions of a 10 mV/us ramp, which
are 2 mV apart, so trip errors lie about 2 mV apart.

Each drawn block's own configuration ran in the same `.ci/run` and ended in
`SIGNOFF PASS`: zero DRC errors in KLayout and Magic, an LVS match, a
capacitance-only extraction, and its row on the extracted block with the other
blocks as schematics:

| Configuration | Row | Limit | tt, 27 C, 1.80 V | ss, -40 C, 1.45 V | ff, 125 C, 1.98 V | Area (um2) |
|---|---|---|---|---|---|---|
| kazmon_core | Core trip error (mV) | -20 to 20 | 0.68 to 1.31 | 0.45 to 0.96 | 0.97 to 1.90 | 11,097 |
| kazmon_switches | Switch block trip error, codes 0, 8 and 15 (mV) | -20 to 20 | -0.12 to +0.00 | -0.26 to -0.08 | 0.22 to 0.23 | 5,060 |
| kazmon_ota | Preamplifier phase margin (deg) | at least 60 | 75.3 | 71.9 | 71.4 | 2,942 |
| kazmon_latch | Latch trip error, code 8 (mV) | -20 to 20 | 1.56 | 1.89 | 0.84 | 3,469 |
| kazmon_bias | Reference current, 1 us and 100 us ramps (uA) | at least 0.5 | 0.995 | 0.713 to 0.724 | 1.344 | 25,215 |

The core row moved by +0.03 to +0.10 mV from the run on cf9fd0b (0.64 to 1.27,
0.42 to 0.93 and 0.87 to 1.84 mV), with the gate buses run out to the switch
block and the plate buses spanning both gate blocks.

## Drawn blocks

Every analog block is drawn by its own script in `layout/` on the shared kit
`layout/kazmon_kit.py`, and `doc/layout.rst` describes each layout. The five
blocks at one scale:

![The drawn blocks](doc/kazmon_blocks_layout.png)

In the core each gate has its own block of 11 x 19 sites on a 3.3 um pitch, and
the fgf block is the mirror image of the fgr block. Every group is made of pairs
of sites that are point-symmetric about its block's centre, so `make layout`
prints a centroid offset of 0.000 um in both axes for every group, and code 0
takes the centre site of the fgf block. A ring of 86 dummies surrounds the
array. Each gate's met4 straps run over its own units only, with the same pad on
every unit. Both gate buses run out of the array to the left, past the nine
plate buses, to the gate terminals where the switch block's reset switches abut
them, so fgr and fgf have no route between blocks.

At the trip both gates return to their reset levels, so only a gate's coupling
to a net that moves shifts the trip, by the net's move times the coupling over
the 80 bias units (436 fF at tt). `python3 -m measure.core` reads the core's
couplings from its extracted netlist:

| Gate | Plate | Coupling (fF) | Shift, code 0 (mV) | Shift, code 8 (mV) | Shift, code 15 (mV) |
|---|---|---|---|---|---|
| fgr | prail | 33.336 | -114.79 | -123.98 | -132.01 |
| fgr | pbp | 33.831 | +116.50 | +125.82 | +133.97 |
| fgr | pref | 0.193 | -0.53 | -0.53 | -0.53 |
| fgr | pc0 to pc3 | 0.037 each | 0 | -0.10 (pc3) | -0.10 each |
| fgr | phys | 0.038 | 0 | 0 | 0 |
| fgf | prail | 0.092 | +0.32 | +0.34 | +0.36 |
| fgf | pbp | 33.686 | -116.00 | -125.28 | -133.40 |
| fgf | pref | 41.755 | +115.03 | +115.03 | +115.03 |
| fgf | pc0 | 0.499 | 0 | 0 | +1.38 |
| fgf | pc1 | 0.904 | 0 | 0 | +2.49 |
| fgf | pc2 | 1.766 | 0 | 0 | +4.87 |
| fgf | pc3 | 3.459 | 0 | +9.53 | +9.53 |
| fgf | phys | 0.951 | 0 | 0 | 0 |
| both | sum | | +0.52 | +0.83 | +1.27 |

The table is for the extracted core of the sign-off run on 861696a
(`build/signoff/kazmon_core/netlists/kazmon_core.spice`) with a tt unit and the
flag clear, so the hysteresis plate does not move. The groups' own couplings
are large because every strap crosses its units' bottom plates, and they cancel
between the groups that balance each other.

The gate buses' run from the switch block's terminals to the array crosses the
nine plate buses. Against the core's extraction before the buses were run out
(the sign-off run on cf9fd0b), each gate gained 0.037 fF to each of pc0 to pc3
and 0.038 fF (fgr) or 0.039 fF (fgf) to phys, the same on both gates to within
0.002 fF, so the route predicts no shift beyond 0.01 mV. The sum rose by
0.05 mV at every code, with the plate buses that now span both blocks.

The switch block's couplings come from its extraction in the same run
(`python3 -m measure.pairs build/signoff/kazmon_switches/netlists/kazmon_switches.spice --pair fgr:fgf --mirror vaz:out`,
and `--pair a:b --mirror phi_a:phi_b --mirror phi_an:phi_bn`). Every other
switching net of the block (phi_c, phi_cb, their inverses, the plate nets and
the enables) couples 0.000 fF to fgr, fgf, a and b. The shift of a gate
coupling is the net's move between the end of reset and the compare times the
unmatched part over 436 fF. The shift of a sample coupling is the net's move
times the unmatched part over the sample's 150 fF and the gain from the rail to
B - A (2.51 at tt in the latch bench of the same run), with the sign of a
change of B - A read as a rail change:

| Pair | Net | First (fF) | Second (fF) | Unmatched (fF) | Move (V) | Shift at tt, code 8 (mV) |
|---|---|---|---|---|---|---|
| fgr, fgf | phi_r | 0.072 | 0.072 | 0.000 | -1.8 | 0.00 |
| fgr, fgf | vaz, out (each gate's reset source) | 0.353 | 0.369 | -0.015 | 0 at the trip | 0 |
| fgr, fgf | vss | 0.510 | 0.510 | 0.000 | 0 | 0 |
| fgr, fgf | each other | 0.078 | | | | |
| a, b | phi_a, phi_b | 0.652 | 0.652 | -0.001 | -1.8 | 0.00 |
| a, b | phi_an, phi_bn | 0.112 | 1.029 | -0.916 | +1.8 | -4.4 |
| a, b | out | 2.103 | 2.283 | -0.179 | 0 at the trip | 0 |
| a, b | vss | 9.612 | 9.779 | -0.167 | 0 | 0 |

The only large unmatched part is phi_bn on b, most of it around the lift dummy
Xlift_b, whose gate is phi_bn and whose two terminals are b. The dummy exists to
lift B by the step that out takes after its hold (spice/kazmon_switches.spice),
and its extracted wiring adds to that lift. The gates' own balance point moves
by at most 0.06 mV from the switch schematic to the drawn block (the switches
row), because the lift acts on the samples, not on the gates.

The drawn latch's inputs couple to its own nets as below (its extraction in the
same run, `--pair a:b --mirror pa:pb --mirror outa:outb --mirror ia:ib --mirror seta_n:setb_n`):

| Net | To a (fF) | To b, mirrored net (fF) | Unmatched (fF) |
|---|---|---|---|
| latchb | 0.154 | 0.422 | -0.267 |
| tail | 0.730 | 0.884 | -0.154 |
| outa, outb | 1.759 | 1.912 | -0.153 |
| outb, outa | 0.138 | 0.195 | -0.057 |
| pa, pb | 0.457 | 0.451 | +0.006 |
| vdd | 0.899 | 1.433 | -0.534 |
| vss | 0.706 | 0.641 | +0.065 |
| each other | 0.688 | | |

These, with the unequal loads on outa and outb (36.0 and 37.6 fF) and on
seta_n and setb_n (30.6 and 34.1 fF), give the drawn latch its offset of 3.1 to
3.9 mV at its input (the latch row). The full descriptions of every layout are
in `doc/layout.rst`.

## Supply current

The supply current at tt, 1.8 V and 27 C is measured over ten clock periods
with the flag clear, and each block's share through the zero-volt source in
its supply, in the current bench of the sign-off run on 861696a (Results), with
the core, the switch block and the preamplifier extracted. The last column is
the sign-off run on cf9fd0b, with only the core extracted.

| Block | Code 0 (uA) | Code 8 (uA) | Code 15 (uA) | Budget (uA) | Code 8 on cf9fd0b (uA) |
|---|---|---|---|---|---|
| kazmon_bias | 7.82 | 7.82 | 7.82 | | 7.82 |
| kazmon_ota | 28.70 | 28.69 | 28.68 | | 28.56 |
| kazmon_switches (plates and samples) | 14.17 | 14.41 | 15.00 | | 13.47 |
| kazmon_latch | 1.13 | 1.15 | 1.17 | | 1.14 |
| kazmon_seq | 2.34 | 2.57 | 3.19 | | 2.02 |
| kazmon_delay | 1.26 | 1.26 | 1.26 | at most 1.3 | 1.26 |
| kazmon_seq with kazmon_delay | 3.60 | 3.83 | 4.45 | at most 3.7 | 3.28 |
| Whole monitor | 55.42 | 55.89 | 57.11 | at most 55 | 54.27 |

The OTA carries the largest share because its second stage drives the gate
array and sample A in the reset phase. The extracted switch block adds the
wiring of its plate buses and phase inputs, which the plate drivers and the
sequencer's phase gates now charge every cycle, so the monitor is 0.4 to
2.1 uA over the 55 uA target of this step and the sequencer with its delay
line up to 0.75 uA over its 3.7 uA (the design review, W4). The
specification's limit of 80 uA is met with 23 uA to spare. The delay line's
share includes the charge of its five ramps, its squarers' crowbar current and
the taps' loads in the sequencer's phase gates.

## Simulation time

These runs of the whole `.ci/run` were made on clean clones, each with an
empty HOME:

| Run | Blocks extracted in signoff/kazmon.toml | Cores | Wall time (min) | CPU, user and system (s) | Last lines |
|---|---|---|---|---|---|
| 869400e, 2026-12-27 | core, switches, OTA | 8 | 95.3 | 41,552 (41,416 and 136) | `SIGNOFF PASS` for every configuration |
| 861696a, 2026-12-27 | core, switches, OTA | 8 | 58.5 | 23,927 (23,798 and 129) | `SIGNOFF PASS` for every configuration |
| e2c85f8, 2026-12-27 | core, switches, OTA | 8 | 47.3 (kazmon.toml alone) | 20,287 (20,186 and 102) | `SIGNOFF FAIL` for kazmon.toml, the rest not run |
| 84ebefe, 2026-12-27 | all five | 6 (`taskset -c 2-7`) | 89.7 (kazmon.toml alone) | 29,613 (29,482 and 131) | `SIGNOFF FAIL` for kazmon.toml, the rest not run |
| 84ebefe, 2026-12-27 | all five | 2 (`taskset -c 0,1`) | stopped after 93 | not measured | the trip bench's 69 runs done, hysteresis begun |
| cf9fd0b, 2026-12-26 | core | 8 | 37.9 | 15,783 (15,690 and 93) | `SIGNOFF PASS` for both configurations |
| cf9fd0b, 2026-12-26 | core | 2 (`taskset -c 0,1`) | 130.6 | 15,414 (15,324 and 90) | `SIGNOFF PASS` for both configurations |

The two runs on 84ebefe ran at the same time on separate cores, which slowed
both. The run on 861696a is the only one of its commit: held to two cores it
would take about three hours at the rate of the runs above, so it was not made
in the session that made the others, and the run held to two cores does not
land within CI's 120 minutes. Against the targets of 10,800 s of CPU and 110
minutes held to two cores both figures are missed, and the row
simulation_cost stays in `signoff/pending`.

The run on 869400e simulates the same circuits as the one on 861696a and took
the same time points in every bench, but its ngspice time summed to 40,437 s
against 23,492 s (trip 19,174 s against 8,526 s, collapse 8,589 s against
6,672 s), so the machine that ran it was about 1.7 times slower a time point.
It was not repeated held to two cores.

Drawing the blocks added these items, measured before their layouts went into
`signoff/kazmon.toml`: each block's own configuration, the extractions again in
the whole-circuit run, and a dearer time point in every whole-circuit run. The
block configurations' figures are `/usr/bin/time` of `signoff run` on the
working tree that was committed as 895872e; the time-point figures come from
two checkouts of 306c81b run side by side at tt, one with the switch block,
the preamplifier and the bias given their layouts (the latch was not yet drawn)
and one with only the core, while other runs shared the machine:

| Item | Wall (s) | CPU (s) |
|---|---|---|
| kazmon_switches: DRC, LVS, extraction and 9 runs of the switches bench | 17.0 | 79.8 |
| kazmon_ota: DRC, LVS, extraction, 3 ota_loop runs and the Miller fault | 9.7 | 23.4 |
| kazmon_latch: DRC, LVS, extraction and 3 runs of the latch bench | 119.7 | 345.0 |
| kazmon_bias: DRC, LVS, extraction and 6 startup runs | 17.2 | 56.1 |
| Each extraction again in signoff/kazmon.toml | about 1 each | about 1 each |
| step at tt, code 8: ngspice time with three blocks drawn against the core alone | | 112 against 83 (+35 %), 14,405 against 15,016 points |
| current at tt, three codes | | 437 against 337 (+30 %), 45,616 against 47,712 points |
| trip at tt, code 8 | | 128 against 101 (+27 %), 17,445 against 17,227 points |

In the full runs the time point grew more than in that profile: the trip bench
took 7.1 ms a point on 861696a against 4.9 ms on cf9fd0b. Each
bench's ngspice time, from ngspice's total elapsed time in each run's log
(`python3 scripts/run_cost.py build/signoff/kazmon`), which counts the time
that a run waits for a core too, so the sum can exceed the CPU:

| Bench | Runs | ngspice time, 861696a, 8 cores (s) | Time points | ngspice time, cf9fd0b, 8 cores (s) | Time points |
|---|---|---|---|---|---|
| collapse | 9 | 6,672 | 916,701 | 4,874 | 949,585 |
| current | 3 | 290 | 45,805 | 230 | 47,698 |
| deep_step | 3 | 550 | 82,494 | 392 | 85,768 |
| function | 9 | 1,753 | 281,299 | 1,279 | 292,980 |
| hysteresis | 9 | 3,096 | 387,194 | 2,015 | 423,989 |
| model | 9 | 1,473 | 159,212 | 886 | 145,848 |
| model_ripple | 3 | 133 |  | 68 |  |
| ripple | 3 | 653 | 72,391 | 348 | 75,950 |
| startup | 6 | 14 |  | 13 |  |
| step | 3 | 331 | 43,250 | 206 | 44,939 |
| trip | 69 | 8,526 | 1,199,161 | 5,569 | 1,141,424 |
| Sum of ngspice time | | 23,492 | | 15,882 | |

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
| `make check` | Builds the sizing tables, the sequencer netlist and every block's GDS, runs the tests of the project's scripts, and runs `signoff` on every configuration in `signoff/` |
| `make layout` | Writes each drawn block's GDS to `build/`, and prints the core's group centroid offsets and the switch block's gate terminals |
| `make figures` | Draws each block's layout and all five at one scale into `doc/` |
| `python3 -m measure.pairs NETLIST --pair fgr:fgf` | Prints the couplings of a mirrored pair of nets in an extracted block, and their unmatched parts |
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
met while the blocks were designed, with its cause and fix), the drawn blocks,
the crossing corners with the kickback and noise benches, the latch-edge and
deep-step runs, the real-number model and its ripple map, and the sequencer's
testbench and flow.
