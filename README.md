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

This is a first cut. Every block is transistors and kit cells, nothing is drawn
yet, and every transistor row of the specification is met at every corner on
the schematic. The rows whose benches are not built yet (the model, the logic
bench and the flow), the drawn core, the planted faults and the datasheet are
listed in `signoff/pending`.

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

## Results

Every figure below comes from one run, `signoff run signoff/kazmon.toml` as
`make check` calls it from `.ci/run` on a clean clone on 2026-12-25. It
simulated the schematic with estimated wire loads, and nothing is extracted
yet. Each cell gives the range over codes 0, 8 and 15, or over the code that
the row names. The run ended in `SIGNOFF OPEN`, because the rows of the model,
the logic bench and the flow are not built yet (see `signoff/pending`).

| Row | Limit | tt, 27 C, 1.80 V | ss, -40 C, 1.45 V | ff, 125 C, 1.98 V |
|---|---|---|---|---|
| Trip error (mV) | -20 to 20 | -0.85 to -0.73 | -0.75 to 1.32 | -0.94 to -0.81 |
| Trip error, mean +/- 3 sigma of 20 mismatch samples (mV) | -25 to 25 | -7.42 to 4.90 | not run | not run |
| Trip error, stretch (mV) | -10 to 10 | -0.85 to -0.73 | -0.75 to 1.32 | -0.94 to -0.81 |
| Hysteresis (mV) | 20 to 40 | 31.04 to 31.07 | 29.10 to 31.07 | 31.03 to 31.06 |
| Response to a 1.65 V to 1.45 V step, code 8 (ns) | at most 1000 | 696 | 697 | 696 |
| False trips, 1.70 V with 60 mVpp at 20.3 MHz, code 7 | 0 | 0 | 0 | 0 |
| Deassertions as the rail collapses to 1.1 V | 0 | 0 | 0 | 0 |
| Supply current (uA) | at most 80 | 52.3 to 53.1 | not run | not run |
| Function errors through power-up and a dip | 0 | 0 | 0 | 0 |
| OTA phase margin in unity feedback (deg) | at least 60 | 75.1 | 72.4 | 70.8 |
| Reference current after a 1 us or 100 us ramp (uA) | at least 0.5 | 1.03 | 0.73 | 1.39 |
| Response to a step to 1.45 V, code 15 (ns) | at most 1000 | 696 | 697 | 696 |
| Deassertions in 5 us at 1.45 V, code 15 | 0 | 0 | 0 | 0 |

The last two rows are the project's own, for a step far below the highest
threshold. The trip point is read at the decisions of a 10 mV/us ramp, which
are 2 mV apart, so the trip errors of the mismatch samples lie about 2 mV
apart.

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

The whole check takes about 75 minutes on 8 cores. While you work on one block,
`signoff sim signoff/kazmon.toml BENCH --corner tt_27C_1v80` runs one testbench
at one corner.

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

## Supply current

The supply current at tt, 1.8 V and 27 C is measured over ten clock periods
with the flag clear, and each block's share through the zero-volt source in
its supply. The figures are from the current bench in the sign-off run above.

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

## Simulation time

A whole-circuit transient at the typical corner costs about 26 to 32 s of CPU
time per simulated microsecond, about three times the budget of 10 s. In the
sign-off run above, the trip bench at code 8 took 297 s for 9.4 us and the
hysteresis bench at code 8 took 519 s for 20.1 us. Both figures are ngspice's
transient analysis time on one thread, with the 8 cores fully loaded by the
other runs.

The sequencer is the largest single cost. It is 530 of the 754 transistors,
and `make profile`, which runs it alone for 4 us at tt with the same options,
took 63 s (16 s per simulated microsecond, with three other runs on the
machine). It needs 11,000 time points in those 4 us, five times what the 2 ns
step limit alone would give.

The whole of `.ci/run` took 73 minutes on 8 cores, almost all of it in the
sign-off run's simulations, which is far over the 30 minutes that CI aims at.
Most of it is the 60 mismatch runs of the trip bench and the long ramps of the
hysteresis and collapse benches, which run for up to 27 us of simulated time
each.

## Documents

The design review in `doc/` keeps each finding of the review of the plan with
its fix and its status, and the design notes keep each failure met while the
blocks were designed, with its cause and fix.
