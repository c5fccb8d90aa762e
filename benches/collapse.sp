* Kazmon flag hold through a rail collapse
.include harness.spice

* Clear at threshold + 80 mV, then 1.8 V to 1.1 V in 20 us and 2 us at 1.1 V
.param trst=0.7u tclear=4.3u tramp=4.4u
vrail rail_src 0 pwl(0 0 0.5u {vth + 0.08} {tclear} {vth + 0.08} {tramp} 1.8 {tramp + 20u} 1.1 {tramp + 22u} 1.1)
vmark mark 0 pwl(0 0 {tramp} 0 {tramp + 1n} 1)
vexpect expect 0 0

.tran 2n {tramp + 22u}
.end
