* Kazmon flag hold through a rail collapse
.include harness.spice

* Start cleared at 1.8 V, then 1.8 V to 1.1 V in 20 us and 2 us at 1.1 V
.param trst=0.1u tramp=0.9u
vrail rail_src 0 pwl(0 1.8 {tramp} 1.8 {tramp + 20u} 1.1 {tramp + 22u} 1.1)
vmark mark 0 pwl(0 0 {tramp} 0 {tramp + 1n} 1)
vexpect expect 0 {0*code}

.tran 2n {tramp + 22u}
.end
