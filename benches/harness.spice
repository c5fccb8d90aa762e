* Kazmon bench harness

.include ../spice/kazmon.spice

* Threshold and code bits
.param vth={1.500 + 0.015*code}
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
vthr thr 0 {vth}

* Rail through 1 Ohm
rrail rail_src vdd_pin 1

* Reference through 1 kOhm and no pin capacitor unless a run sets them
.param source_ohms=1k pin_farads=0
vref vref_src 0 {vref}
rref vref_src vref_pin {source_ohms}
cref vref_pin 0 {pin_farads}

* Clock and reset from the digital domain through 50 Ohm
vio vio 0 {vio}
vclk clk_src 0 pulse(0 {vio} 50n 1n 1n 99n 200n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vio})
rrst rst_src rst_n 50

* Code pins through 10 kOhm to the rail or to ground
rc0h code0 vdd_pin {bit0 > 0.5 ? 10k : 1T}
rc0l code0 0 {bit0 > 0.5 ? 1T : 10k}
rc1h code1 vdd_pin {bit1 > 0.5 ? 10k : 1T}
rc1l code1 0 {bit1 > 0.5 ? 1T : 10k}
rc2h code2 vdd_pin {bit2 > 0.5 ? 10k : 1T}
rc2l code2 0 {bit2 > 0.5 ? 1T : 10k}
rc3h code3 vdd_pin {bit3 > 0.5 ? 10k : 1T}
rc3l code3 0 {bit3 > 0.5 ? 1T : 10k}

* Stop early where a deck drives halt above 0.5 V
rhalt halt 0 1meg

* Monitor and its load, a kit buffer on the digital domain
xdut vdd_pin 0 vref_pin clk rst_n code0 code1 code2 code3 brownout_n kazmon
xload brownout_n 0 0 vio vio flag_out sky130_fd_sc_hd__buf_1

.control
save v(halt) v(vdd_pin) v(clk) v(rst_n) v(mark) v(thr) v(expect) v(flag_out) v(xdut.latch) v(xdut.dec) v(xdut.valid) v(xdut.ready)
+ v(xdut.fgr) v(xdut.fgf) v(xdut.out) v(xdut.a) v(xdut.b) v(xdut.vaz) i(vrail) i(v.xdut.viref)
+ v(xdut.phi_r) v(xdut.phi_c) v(xdut.phi_cb) v(xdut.phi_b) v(xdut.phi_h) v(xdut.prail) v(xdut.pbp)
+ i(v.xdut.vbias) i(v.xdut.vota) i(v.xdut.vswitch) i(v.xdut.vlatch) i(v.xdut.vseq) i(v.xdut.vdelay)
stop when v(halt) > 0.5
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(vdd_pin) v(clk) v(rst_n) v(mark) v(thr) v(expect) v(flag_out) v(xdut.latch) v(xdut.dec) v(xdut.valid) v(xdut.ready)
+ v(xdut.fgr) v(xdut.fgf) v(xdut.out) v(xdut.a) v(xdut.b) v(xdut.vaz) i(vrail) i(v.xdut.viref)
+ v(xdut.phi_r) v(xdut.phi_c) v(xdut.phi_cb) v(xdut.phi_b) v(xdut.phi_h) v(xdut.prail) v(xdut.pbp)
+ i(v.xdut.vbias) i(v.xdut.vota) i(v.xdut.vswitch) i(v.xdut.vlatch) i(v.xdut.vseq) i(v.xdut.vdelay)
rusage totalcputime
rusage trantime
rusage tranpoints
.endc
