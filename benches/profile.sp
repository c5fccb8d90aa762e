* Kazmon time points at a steady rail
.include harness.spice

* Hold the rail at threshold + 60 mV, which clears the flag after three decisions
.param trst=0.1u
vrail rail_src 0 {vth + 0.06}
vmark mark 0 0
vexpect expect 0 0

* Keep the phases, the delay taps and the blocks' inner nodes to find which node sets each step
.save v(clk) v(xdut.start) v(xdut.xdelay.ramp0) v(xdut.k1) v(xdut.xdelay.ramp1) v(xdut.k2)
+ v(xdut.xdelay.ramp2) v(xdut.k3) v(xdut.xdelay.ramp3) v(xdut.k4) v(xdut.xdelay.ramp4) v(xdut.k5)
+ v(xdut.phi_r) v(xdut.phi_c) v(xdut.phi_cb) v(xdut.phi_a) v(xdut.phi_b) v(xdut.phi_h) v(xdut.phi_g)
+ v(xdut.latch) v(xdut.clr) v(xdut.en_c3) v(xdut.en_hys) v(xdut.xswitch.phi_cn)
+ v(xdut.xswitch.phi_cbn) v(xdut.xswitch.pbp_up) v(xdut.xswitch.phi_an) v(xdut.xswitch.phi_bn)
+ v(xdut.prail) v(xdut.pref) v(xdut.pc3) v(xdut.pbp) v(xdut.phys) v(xdut.fgr) v(xdut.fgf)
+ v(xdut.out) v(xdut.a) v(xdut.b) v(xdut.d1) v(xdut.d2) v(xdut.tail) v(xdut.xota.gate)
+ v(xdut.xota.phi_hb) v(xdut.xlatch.latchb) v(xdut.xlatch.outa) v(xdut.xlatch.outb) v(xdut.xlatch.q)
+ v(xdut.xlatch.qb) v(xdut.xlatch.resolved) v(xdut.dec) v(xdut.valid) v(xdut.xseq.decision)
+ v(xdut.xseq.last_0) v(xdut.xseq.flag) v(brownout_n)

.tran 2n 3u

.control
rusage everything
wrdata profile_nodes.txt v(clk) v(xdut.start) v(xdut.xdelay.ramp0) v(xdut.k1) v(xdut.xdelay.ramp1)
+ v(xdut.k2) v(xdut.xdelay.ramp2) v(xdut.k3) v(xdut.xdelay.ramp3) v(xdut.k4) v(xdut.xdelay.ramp4)
+ v(xdut.k5) v(xdut.phi_r) v(xdut.phi_c) v(xdut.phi_cb) v(xdut.phi_a) v(xdut.phi_b)
+ v(xdut.phi_h) v(xdut.phi_g) v(xdut.latch) v(xdut.clr) v(xdut.en_c3) v(xdut.en_hys)
+ v(xdut.xswitch.phi_cn) v(xdut.xswitch.phi_cbn) v(xdut.xswitch.pbp_up) v(xdut.xswitch.phi_an)
+ v(xdut.xswitch.phi_bn) v(xdut.prail) v(xdut.pref) v(xdut.pc3) v(xdut.pbp) v(xdut.phys) v(xdut.fgr)
+ v(xdut.fgf) v(xdut.out) v(xdut.a) v(xdut.b) v(xdut.d1) v(xdut.d2) v(xdut.tail) v(xdut.xota.gate)
+ v(xdut.xota.phi_hb) v(xdut.xlatch.latchb) v(xdut.xlatch.outa) v(xdut.xlatch.outb) v(xdut.xlatch.q)
+ v(xdut.xlatch.qb) v(xdut.xlatch.resolved) v(xdut.dec) v(xdut.valid) v(xdut.xseq.decision)
+ v(xdut.xseq.last_0) v(xdut.xseq.flag) v(brownout_n)
.endc
.end
