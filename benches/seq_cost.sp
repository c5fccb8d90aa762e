* Kazmon sequencer alone, for its share of the simulation time
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include kazmon_seq.spice
.include ../spice/kazmon_delay.spice
.include ../spice/kazmon_bias.spice
.option reltol=1e-3 klu method=gear
.temp 27

* Clock, reset, and a decision that alternates every two cycles
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 50n 1n 1n 99n 200n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u 1.8)
vdec dec 0 pulse(0 1.8 160n 1n 1n 400n 800n)
xseq vdd 0 clk rst_n 0 vdd 0 vdd vdd dec vdd phi_r phi_c phi_cb phi_a phi_b phi_h latch clr
+ en_c0 en_c1 en_c2 en_c3 en_hys brownout_n start k1 k2 k3 k4 k5 phi_g kazmon_seq
xbias vdd 0 pbias nbias vaz ready 0 kazmon_bias
xdelay vdd 0 pbias nbias start k1 k2 k3 k4 k5 kazmon_delay

.tran 2n 4u
.control
run
rusage trantime
rusage tranpoints
.endc
.end
