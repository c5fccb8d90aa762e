# Kazmon sequencer synthesis

yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [expr {[info exists ::env(SEQ_JSON)] ? $::env(SEQ_JSON) : "build/kazmon_seq.json"}]

# Read the cells and the design
read_liberty -lib $liberty
read_slang rtl/kazmon_seq.sv --top kazmon_seq
hierarchy -check -top kazmon_seq

# Map to kit cells
synth -top kazmon_seq -flatten
# Keep to the cells that the stock flow places (no probe or multi-supply cells)
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert -noinit -mapped

# Write the netlist and its cell count
file mkdir [file dirname $output]
tee -o [file rootname $output].stat stat -liberty $liberty
write_json $output
