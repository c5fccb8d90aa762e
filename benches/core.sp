* Kazmon core balance point
.include ../spice/kazmon_bias.spice
.include ../spice/kazmon_ota.spice
.include ../spice/kazmon_switches.spice
.include balance.spice

.end
