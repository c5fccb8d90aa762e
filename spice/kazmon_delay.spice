* Kazmon delay capacitors

.subckt kazmon_delay vss delay0 delay1 delay2 delay3 delay4

* Slow each step of the sequencer's delay line
* A 12 um square on a nand3_1 already gave each step at least the delay of six clkdlybuf4s50_1
* cells in both directions at every corner (2.9 ns rising and 2.2 ns falling at tt, 7.3 ns and
* 8.5 ns at ss, -40 C and 1.45 V, 2.1 ns and 1.7 ns at ff, 125 C and 1.98 V). 12.5 um (330 fF)
* adds margin at ff, where the falling step was closest.
Xstep_0 delay0 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
Xstep_1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
Xstep_2 delay2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
Xstep_3 delay3 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
Xstep_4 delay4 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

.ends kazmon_delay
