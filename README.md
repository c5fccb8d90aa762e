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

This is a first cut. Every block is transistors and kit cells, and every row of
the specification has its testbench, but nothing is drawn yet. The rows that are
not met at every corner are listed in `signoff/pending`.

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
  |                                                             |
  |                                 sample A, sample B <--------+
  +-- kazmon_latch ---- StrongARM and SR latch <-- A, B
  |        | dec, valid
  +-- kazmon_seq ------ phases, three-in-a-row filter, flag --> brownout_n
           ^ clk, rst_n, code[3:0], ready
```

| Block | Source | Contents |
|---|---|---|
| kazmon_bias | `spice/kazmon_bias.spice` | Beta multiplier on res_high_po with start-up, mirrors, the vaz replica and the ready replica |
| kazmon_core | `spice/kazmon_core.spice` | MIM gate array with dummies and the PMOS input pair, written by `spice/gen_core.py` |
| kazmon_ota | `spice/kazmon_ota.spice` | Two-stage OTA with Miller capacitor, nulling resistor and output hold |
| kazmon_switches | `spice/kazmon_switches.spice` | Gate reset switches, samples A and B, plate switches |
| kazmon_latch | `spice/kazmon_latch.spice` | PMOS-input StrongARM, SR latch with dec and valid |
| kazmon_seq | `rtl/kazmon_seq.sv` | Phases from kit delay cells, filter and flag, synthesised to sky130_fd_sc_hd |
| kazmon | `spice/kazmon.spice` | Top level with a zero-volt source in each block's supply and estimated wire loads |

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

## Results

Each figure below is the worst over codes 0, 8 and 15 (or the code that the
row names) from `signoff sim signoff/kazmon.toml BENCH --corner tt_27C_1v80`
on the schematic with estimated wire loads, typical corner, 1.8 V, 27 C.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
| Trip error | within +/-20 mV | -0.85 mV | trip |
| Hysteresis | 30 +/- 10 mV | 31.0 to 31.1 mV | hysteresis |
| Response to a 1.65 V to 1.45 V step, code 8 | at most 1000 ns | 696 ns | step |
| False trips, 60 mVpp ripple at 20.3 MHz, code 7 | 0 | 0 | ripple |
| Deassertions while the rail collapses to 1.1 V | 0 | 0 | collapse |
| Supply current | at most 80 uA | 53.1 uA | current |
| Function errors through power-up and a dip | 0 | 0 | function |

## Simulation time

A whole-circuit transient at the typical corner costs about 30 s of CPU time
per simulated microsecond, three times the 10 s that the plan budgets. The trip
bench at code 8 took 255 s for 8.6 us, and the hysteresis bench at code 8
took HYS_TIME. Both figures are ngspice's transient analysis time on one thread,
from `signoff sim signoff/kazmon.toml trip --corner tt_27C_1v80 --samples 0
--at code=8` and the same command for hysteresis, with about four other runs
on the 8 cores.

The sequencer dominates. It is 530 of the 754 transistors, and alone it takes
11 to 16 s per simulated microsecond (`make profile`, which runs it for 4 us at
tt with the same options). Its delay line and phase gates switch eight times a
cycle, and each edge forces short time steps on the whole matrix.

The whole sign-off run (`make check` on a clean clone, 8 cores) took
WALL_TIME. Most of it is the 60 mismatch runs of the trip bench and the long
ramps of the hysteresis and collapse benches, each of which runs for up to
27 us of simulated time.

## Supply current

The supply current at tt, 1.8 V and 27 C is measured over ten clock periods
with the flag clear, and each block's share through the zero-volt source in
its supply. The figures are from the current bench in CURRENT_RUN.

| Block | Code 0 (uA) | Code 8 (uA) | Code 15 (uA) |
|---|---|---|---|
| kazmon_bias | 7.78 | 7.79 | 7.78 |
| kazmon_ota | 28.61 | 28.64 | 28.67 |
| kazmon_switches (plates and samples) | 8.97 | 9.04 | 9.14 |
| kazmon_latch | 1.03 | 1.12 | 1.17 |
| kazmon_seq | 5.93 | 6.04 | 6.34 |
| Whole monitor | 52.32 | 52.63 | 53.11 |

The OTA carries over half of the current because its second stage drives the
1.5 pF of the gate array and sample A in the reset phase.

## Getting started

You need ngspice, Yosys, Python 3 with pytest, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command that this project is judged by.
Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is in
`signoff/pending`.

To simulate the monitor at the typical corner through a dip below its threshold
and print each edge of the flag with the rail there:

```
make demo
```

To build the sizing tables and the sequencer netlist, run the tests of the
project's scripts, and run `signoff` on every configuration in `signoff/`:

```
make check
```

The whole check takes about an hour on 8 cores. While you work on one block,
`signoff sim signoff/kazmon.toml BENCH --corner tt_27C_1v80` runs one testbench
at one corner.

## Documents

The design review in `doc/` keeps each finding of the review of the plan with
its fix and its status, and the design notes keep each failure met while the
blocks were designed, with its cause and fix.
