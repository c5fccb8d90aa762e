* Kazmon ripple immunity
.include harness.spice

* 1.70 V with 30 mV amplitude at 20.3 MHz from the end of power-up
.param trst=0.7u
vrail rail_src rail_dc pwl(0 0 0.5u 1.70 7.5u 1.70)
vripple rail_dc 0 sin(0 0.03 20.3meg 0.5u)
vmark mark 0 {0*code}
vexpect expect 0 0

.tran 2n 7.5u
.end
