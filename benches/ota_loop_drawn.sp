Kazmon drawn preamplifier loop gain in the reset phase

* Take every block but the preamplifier from its schematic
.include ../spice/kazmon_bias.spice
.include ../spice/kazmon_core.spice
.include ../spice/kazmon_switches.spice
.include ../spice/kazmon_latch.spice
.include ota_loop.spice

.end
