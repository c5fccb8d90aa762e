Kazmon preamplifier loop gain in the reset phase
.include ota_loop.spice

.end
