* Kazmon step far below the threshold
.include harness.spice

* Start cleared at threshold + 80 mV, then 1.45 V in 10 ns, 5 ns after a falling clock edge, held 5 us
.param trst=0.1u tstep=0.955u
vrail rail_src 0 pwl(0 {vth + 0.08} {tstep} {vth + 0.08} {tstep + 10n} 1.45 {tstep + 5u} 1.45)
vmark mark 0 pwl(0 0 {tstep} 0 {tstep + 1p} 1)
vexpect expect 0 0

.tran 2n {tstep + 5u}
.end
