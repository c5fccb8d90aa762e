# Kazmon sequencer final timing and antennas

set results $::env(KAZMON_RESULTS)
set slow_lib $::env(KAZMON_SLOW_LIB)
set fast_lib $::env(KAZMON_FAST_LIB)

# Load both corners and the routed design
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_db $results/6_final.odb

# Read the project's constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(KAZMON_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl

# Annotate the wires
# The one extracted SPEF serves both corners, since the platform has one set of extraction rules.
if {![file exists $results/6_final.spef]} {
  error "sta: 6_final.spef is missing"
}
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}
puts "sta: wires from 6_final.spef"

# Check the setup
puts "sta: unconstrained endpoints"
check_setup -unconstrained_endpoints

# Report each corner's worst paths
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
}

# Print the worst slacks
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack -scene $corner -$delay]
    puts "sta.$corner.${check}_ns = [format %.4f $slack]"
  }
}

# List any slew and load limits exceeded
report_check_types -max_slew -max_capacitance -violators

# Count the supply pins left open
set open_pins 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[lsearch {VPWR VGND VPB VNB} [[$iterm getMTerm] getName]] >= 0} {
      if {[$iterm getNet] == "NULL"} {
        incr open_pins
      }
    }
  }
}
puts "sta.open_supply_pins = $open_pins"

# Count the antenna violations
set antennas [check_antennas]
puts "sta.antenna_nets = $antennas"
