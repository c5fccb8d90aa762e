* Kazmon supply current
.include harness.spice

* The corner's supply, ten clock periods from a rising clock edge once the flag is clear
.param trst=0.1u tstart=1.05u
vrail rail_src 0 {vdd}
vmark mark 0 pwl(0 0 {tstart} 0 {tstart + 1p} 1 {tstart + 2u} 1 {tstart + 2u + 1p} 0)
vexpect expect 0 {0*code}

.tran 2n {tstart + 2.1u}
.end
