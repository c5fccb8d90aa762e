* Kazmon hysteresis
.include harness.spice

* Clear at threshold + 80 mV, then down to - 25 mV and back up to + 80 mV at 10 mV/us
.param trst=0.7u tclear=4.3u tramp=4.5u
.param vstart={vth + 0.022} vstop={vth - 0.025} vtop={vth + 0.08}
.param tdown={tramp + (vstart - vstop)/1e4}
.param tup={tdown + 0.2u + (vtop - vstop)/1e4}
vrail rail_src 0 pwl(0 0 0.5u {vth + 0.08} {tclear} {vth + 0.08} {tclear + 10n} {vstart} {tramp} {vstart} {tdown} {vstop}
+ {tdown + 0.2u} {vstop} {tup} {vtop} {tup + 0.2u} {vtop})
vmark mark 0 pwl(0 0 {tclear} 0 {tclear + 1n} 1)
vexpect expect 0 0

.tran 2n {tup + 0.2u}
.end
