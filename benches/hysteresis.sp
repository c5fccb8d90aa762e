* Kazmon hysteresis
.include harness.spice

* Start cleared at threshold + 80 mV, ramp down from + 20 mV to - 25 mV and up from - 5 mV to + 62 mV
* at 10 mV/us. The falling trip is the trip bench's, which fails its own row outside 20 mV. A rising
* trip below - 5 mV or above + 60 mV puts the hysteresis under 15 mV or over 40 mV.
.param trst=0.1u tclear=0.9u tramp=1.1u
.param vstart={vth + 0.02} vstop={vth - 0.025} vlow={vth - 0.005} vtop={vth + 0.062}
.param tdown={tramp + (vstart - vstop)/1e4} tlow={tdown + 0.2u}
.param tup={tlow + 10n + (vtop - vlow)/1e4}
vrail rail_src 0 pwl(0 {vth + 0.08} {tclear} {vth + 0.08} {tclear + 10n} {vstart} {tramp} {vstart} {tdown} {vstop}
+ {tlow} {vstop} {tlow + 10n} {vlow} {tup} {vtop} {tup + 0.2u} {vtop})

* Marker: 1 from the clearing step, 2 on the up-ramp, 3 after it
vmark mark 0 pwl(0 0 {tclear} 0 {tclear + 1n} 1 {tlow + 10n} 1 {tlow + 11n} 2 {tup} 2 {tup + 1n} 3)
vexpect expect 0 0

* Stop just after the clock edge that registers the first high decision with the flag asserted
* The flag needs three high decisions to clear, so it is still asserted at that edge. The RC delays
* the stop by 3.5 ns so that the edge lies inside the run.
bdecided decided 0 v = v(mark) > 0.5 && v(flag_out) < 0.5*v(vio) && v(clk) > 0.5*v(vio)
+ && v(xdut.dec) > 0.5*v(vdd_pin) && v(xdut.valid) > 0.5*v(vdd_pin) && v(xdut.ready) > 0.5*v(vdd_pin) ? 1 : 0
rdecided decided halt 5k
chalt halt 0 1p

.tran 2n {tup + 0.2u}
.end
