# Kazmon sequencer kept cells

set block [ord::get_db_block]

# Connect the supplies first
# The flow's later global connection skips a dont_touch cell and would leave its supply pins open.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
global_connect

# Mark every cell instantiated by name in the RTL
set kept 0
foreach inst [$block getInsts] {
  if {[regexp {(^|\.)u_[a-z_]+$} [$inst getName]]} {
    $inst setDoNotTouch 1
    incr kept
  }
}
puts "keep: $kept cells marked dont_touch"
