* Kazmon function through power-up, a dip and recovery
.include harness.spice

* Power-up to 1.8 V under reset, dip to threshold - 60 mV, back to 1.8 V
* Start each checkpoint 0.9 us after the ramp that changes the flag ends. From a trip point anywhere
* on the ramp, three decisions and the clock edge that registers the third take at most 0.7 us.
.param trst=1.2u
vrail rail_src 0 pwl(0 0 1u 1.8 4.4u 1.8 4.9u {vth - 0.06} 6.2u {vth - 0.06} 6.7u 1.8 8.0u 1.8)
vmark mark 0 {0*code}

* Checkpoints: +1 flag asserted, -1 flag clear
vexpect expect 0 pwl(0 0 1.0u 0 1.001u 1 1.15u 1 1.151u 0 4.0u 0 4.001u -1 4.4u -1 4.401u 0
+ 5.8u 0 5.801u 1 6.2u 1 6.201u 0 7.6u 0 7.601u -1 8.0u -1)

.tran 2n 8.0u
.end
