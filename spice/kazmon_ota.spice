* Kazmon preamplifier

.subckt kazmon_ota vdd vss pbias tail d1 d2 out phi_h phi_g

* Source the tail from five bias units
Xtail_0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail_4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror the pair current
* The load runs at the second stage's current density, so d2 rests where the second stage gate sits in reset.
Xload_2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.5 ad=2.117 as=2.117 pd=15.18 ps=15.18
Xload_1 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.5 ad=2.117 as=2.117 pd=15.18 ps=15.18

* Amplify in the second stage
* Wide for a low Vdsat. In reset out rests at vaz, as low as 0.12 V at ss and -40 C, where these
* devices need only 5 mV more Vgs than in saturation.
Xstage_0 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstage_1 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstage_2 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstage_3 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstage_4 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstage_5 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstage_6 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstage_7 out gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Load the second stage with 22 bias units
Xsource_0 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_1 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_2 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_3 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_4 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_5 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_6 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_7 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_8 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_9 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_10 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_11 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_12 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_13 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_14 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_15 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_16 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_17 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_18 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_19 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_20 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource_21 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensate
* 0.47 pF against the pair's 44 uS gives about 14 MHz at tt. The 12.9 kOhm nulling resistor moves the
* zero into the left half plane near 30 MHz, which keeps 65 degrees with 1.5 pF on out at every corner.
Xzero gate miller vss sky130_fd_pr__res_high_po_0p35 l=12
Xmiller_0 miller out sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
Xmiller_1 miller out sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
Xmiller_2 miller out sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
Xmiller_3 miller out sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* Invert phi_h
Xhold_p phi_hb phi_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_n phi_hb phi_h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pass d1 to the second stage gate while phi_h is low
* The gate rests near 0.67 V at ss, -40 C and 1.45 V, where an nfet_01v8 with its body at vss is
* nearly off. Its body is tied to the gate node instead, in an isolated p-well.
Xpass gate phi_hb d1 gate sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cancel the pass switch charge
* Half the pass device with drain and source shorted takes back the channel charge that the pass switch
* leaves on the gate node. Without it out steps by about 10 mV at each hold edge.
Xdummy gate phi_h gate gate sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold d1 and d2 at the mirror's resting level while phi_h is high
* The plates lift both gates by up to 0.6 V, and the pair's drain capacitance drags d1 and d2 far from
* rest. A starved mirror needs over 15 ns to recover, and its deficit after the hold is integrated as
* offset: 5.6 mV at the rail at ss, -40 C and 1.5 V with d1 merely shorted to d2, 0.9 mV with this clamp.
* A replica diode at the load's current density, on 0.9 pF, sets the level.
Xrest_source rest pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrest_diode rest rest vss vss sky130_fd_pr__nfet_01v8 w=2.92 l=0.5 ad=0.8468 as=0.8468 pd=6.42 ps=6.42
Xrest_cap_0 rest vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xrest_cap_1 rest vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xclamp_1 d1 phi_h rest rest sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclamp_2 d2 phi_h rest rest sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Restore d1, d2 and the second stage gate to rest while phi_g is high
* A compare far below the threshold leaves out at the floor and the second stage gate high, and the
* plates' return then cuts the pair off. At ss, -40 C and 1.45 V the loop took the whole reset phase to
* leave the floor, so every other decision at code 15 came out high. The pass switch is closed here.
Xrestore_1 d1 phi_g rest rest sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the hold clamps
Xrestore_2 d2 phi_g rest rest sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xrestore_1, so d1 and d2 start equal

.ends kazmon_ota
