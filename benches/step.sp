* Kazmon response to a rail step
.include harness.spice

* Start cleared at 1.80 V, 1.65 V for 0.85 us, then 1.45 V in 10 ns, 5 ns after a falling clock edge
.param trst=0.1u tclear=0.7u tstep=1.555u
vrail rail_src 0 pwl(0 1.8 {tclear} 1.8 {tclear + 10n} 1.65 {tstep} 1.65 {tstep + 10n} 1.45 {tstep + 1.5u} 1.45)
vmark mark 0 pwl(0 0 {tstep} 0 {tstep + 1p} 1)
vexpect expect 0 {0*code}

.tran 2n {tstep + 1.5u}
.end
