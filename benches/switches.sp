* Kazmon switch block balance point
.include ../spice/kazmon_bias.spice
.include ../spice/kazmon_ota.spice
.include ../spice/kazmon_core.spice
.include balance.spice

.end
