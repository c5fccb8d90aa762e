* Kazmon delay line

.subckt kazmon_delay vdd vss pbias nbias start k1 k2 k3 k4 k5

* Ramp each step on a mirror of the bias
* One bias unit each way (1 uA at tt) charges the ramp node at a constant rate, which ngspice
* crosses in long steps. The step stops while the bias is dead, when ready is low too.
* The 1.4 um square (4.8 fF) with the squarer's input sets the step to 6.5 ns rising and 5.2 ns
* falling at tt, so the falling step stays above 2.52 ns at ff, 125 C and 1.98 V.
Xsource_p0 top0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one pbias unit
Xswitch_p0 ramp0 start top0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, it only steers the source's current
Xswitch_n0 ramp0 start bottom0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as Xswitch_p0
Xsource_n0 bottom0 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one nbias unit
Xcap_0 ramp0 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ sets the step with the squarer's input

Xsource_p1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_p1 ramp1 k1 top1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitch_n1 ramp1 k1 bottom1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsource_n1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcap_1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

Xsource_p2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_p2 ramp2 k2 top2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitch_n2 ramp2 k2 bottom2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsource_n2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcap_2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

Xsource_p3 top3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_p3 ramp3 k3 top3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitch_n3 ramp3 k3 bottom3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsource_n3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcap_3 ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

Xsource_p4 top4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch_p4 ramp4 k4 top4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswitch_n4 ramp4 k4 bottom4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsource_n4 bottom4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcap_4 ramp4 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* Square each ramp
Xsquare_0 ramp0 vss vss vdd vdd k1 sky130_fd_sc_hd__inv_1 $ smallest kit inverter, for the least crowbar current and ramp load
Xsquare_1 ramp1 vss vss vdd vdd k2 sky130_fd_sc_hd__inv_1
Xsquare_2 ramp2 vss vss vdd vdd k3 sky130_fd_sc_hd__inv_1
Xsquare_3 ramp3 vss vss vdd vdd k4 sky130_fd_sc_hd__inv_1
Xsquare_4 ramp4 vss vss vdd vdd k5 sky130_fd_sc_hd__inv_1

.ends kazmon_delay
