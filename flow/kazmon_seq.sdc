# Kazmon sequencer constraints

current_design kazmon_seq

# Clock
create_clock -name clk -period 200 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decision inputs
# dec and valid change only while the clock is low, from the falling edge until the StrongARM has
# resolved after k1, and are registered at the rising edge. The 25 ns bound covers k1 and the
# evaluation at ss, -40 C and 1.45 V with room to spare. ready follows the rail and is given the
# same budget, although it can fall at any time. A fall near the rising edge costs one decision.
set decision_inputs [get_ports {dec valid ready}]
set_input_delay -clock clk -clock_fall -max 25 $decision_inputs
set_input_delay -clock clk -clock_fall -min 0 $decision_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $decision_inputs

# Static inputs
# code is static, and rst_n asserts the flag asynchronously and is released once at start-up, so
# neither carries a budget and the flip-flops' recovery and removal are not timed. A release near
# a rising edge can only delay the first counted decision by one cycle, since the flag needs three.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {clk code[*] rst_n}]

# Delay line
# start drives the first step's two switch gates in kazmon_delay and its wire, and each tap comes
# from one of the line's inv_1 squarers.
set_load 0.004 [get_ports start]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {k1 k2 k3 k4 k5}]

# Phase loads
# Switch gates at about 2 fF per um of width, plus the top level's wire load
set_load 0.016 [get_ports phi_r]
set_load 0.028 [get_ports phi_c]
set_load 0.017 [get_ports phi_cb]
set_load 0.009 [get_ports {phi_a phi_b phi_g}]
set_load 0.014 [get_ports phi_h]
set_load 0.018 [get_ports latch]
set_load 0.007 [get_ports clr]
set_load 0.006 [get_ports {en_c[*] en_hys}]

# Flag output
# brownout_n drives the kit buffer that the benches put on vio, through the top-level wire.
set_load 0.010 [get_ports brownout_n]
