* Kazmon falling trip point
.include harness.spice

* Start cleared at threshold + 80 mV, jump to + 22 mV, ramp down at 10 mV/us to - 25 mV
.param trst=0.1u tclear=0.9u tramp=1.1u
.param vstart={vth + 0.022} vstop={vth - 0.025}
.param tend={tramp + (vstart - vstop)/1e4}
vrail rail_src 0 pwl(0 {vth + 0.08} {tclear} {vth + 0.08} {tclear + 10n} {vstart} {tramp} {vstart} {tend} {vstop} {tend + 0.2u} {vstop})
vmark mark 0 pwl(0 0 {tclear} 0 {tclear + 1n} 1)
vexpect expect 0 0

* Stop just after the clock edge that registers the first low decision
* dec, valid and ready hold still while the clock is high. The RC delays the stop by 3.5 ns so that
* the edge lies inside the run.
bdecided decided 0 v = v(mark) > 0.5 && v(clk) > 0.5*v(vio) && (v(xdut.dec) < 0.5*v(vdd_pin)
+ || v(xdut.valid) < 0.5*v(vdd_pin) || v(xdut.ready) < 0.5*v(vdd_pin)) ? 1 : 0
rdecided decided halt 5k
chalt halt 0 1p

.tran 2n {tend + 0.2u}
.end
