* Kazmon function through power-up, a dip and recovery
.include harness.spice

* Power-up to 1.8 V under reset, dip to threshold - 60 mV, back to 1.8 V
.param trst=1.2u
vrail rail_src 0 pwl(0 0 1u 1.8 4.4u 1.8 4.9u {vth - 0.06} 6.4u {vth - 0.06} 6.9u 1.8 8.9u 1.8)
vmark mark 0 {0*code}

* Checkpoints: +1 flag asserted, -1 flag clear
vexpect expect 0 pwl(0 0 1.0u 0 1.001u 1 1.15u 1 1.151u 0 4.0u 0 4.001u -1 4.4u -1 4.401u 0
+ 6.0u 0 6.001u 1 6.4u 1 6.401u 0 8.4u 0 8.401u -1 8.9u -1)

.tran 2n 8.9u
.end
