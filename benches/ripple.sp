* Kazmon ripple immunity
.include harness.spice

* 1.70 V with 30 mV amplitude at 20.3 MHz from the start, counted for 4 us from the first clearance
.param trst=0.1u
vrail rail_src rail_dc 1.70
vripple rail_dc 0 sin(0 0.03 20.3meg)
vmark mark 0 {0*code}
vexpect expect 0 0

.tran 2n 5u
.end
