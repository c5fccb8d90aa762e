* Kazmon function through power-up, a dip and recovery
.include harness.spice

* Power-up to 1.8 V under reset, dip to threshold - 60 mV, back to 1.8 V
.param trst=1.2u
vrail rail_src 0 pwl(0 0 1u 1.8 3.6u 1.8 4.1u {vth - 0.06} 5.6u {vth - 0.06} 6.1u 1.8 8.1u 1.8)
vmark mark 0 {0*code}

* Checkpoints: +1 flag asserted, -1 flag clear
vexpect expect 0 pwl(0 0 1.0u 0 1.001u 1 1.15u 1 1.151u 0 3.3u 0 3.301u -1 3.6u -1 3.601u 0
+ 5.2u 0 5.201u 1 5.6u 1 5.601u 0 7.6u 0 7.601u -1 8.1u -1)

.tran 2n 8.1u
.end
