* Kazmon switches and plate drivers

.subckt kazmon_switches vdd vss vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp
+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys

* Reset the gates
* Both switches are the same device, so their charge injection and junctions load fgr and fgf alike.
* At 0.6 kOhm or less the fgf switch puts its pole with the gate above 200 MHz, outside the reset loop.
Xreset_r fgr phi_r vaz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreset_f fgf phi_r out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Invert the sample phases
Xphi_an phi_an phi_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi_ap phi_an phi_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xphi_bn phi_bn phi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi_bp phi_bn phi_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Sample out on A
* The transmission gates pass 0.1 V to 0.9 V at 1.8 V and 1.98 V. At 1.45 V, ss and -40 C they pass up to
* 0.5 V (12 kOhm), above the reset level of out there.
Xsample_an a phi_a out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsample_ap a phi_an out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_a a vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Sample out on B
Xsample_bn b phi_b out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsample_bp b phi_bn out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_b b vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Raise B by the step that out takes after its hold
* When phi_h falls, out settles about 3 mV at tt below the level that A holds, in proportion to the
* preamplifier's gain, so B - A carried 1.9 mV at the rail. This dummy takes electrons from b as B opens.
Xlift_b b phi_bn b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.42 um leaves up to 0.4 mV at the rail and 0.84 um -1.2 mV

* Drive the rail plates
Xrail_in_n phi_cn phi_c vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xrail_in_p phi_cn phi_c vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xrail_n prail phi_cn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrail_p prail phi_cn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Drive the reference plates
* Each driver is an inverter whose pull-up source is vref, so the plate settles exactly to vref. The pull-ups
* sit in an n-well tied to vref and are 0.56 um wide a unit. With the well at vdd the body effect at 1.98 V,
* ss and -40 C left them so weak that fgf fell to 8 mV while the bias plates fell.
Xref_n pref phi_cn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xref_p pref phi_cn vref vref sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.6 ps=112.6

* Drive the code plates
Xen_c0_n en_cn0 en_c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_c0_p en_cn0 en_c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode0_n pc0 en_cn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode0_p pc0 en_cn0 vref vref sky130_fd_pr__pfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7

Xen_c1_n en_cn1 en_c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_c1_p en_cn1 en_c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode1_n pc1 en_cn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode1_p pc1 en_cn1 vref vref sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

Xen_c2_n en_cn2 en_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_c2_p en_cn2 en_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode2_n pc2 en_cn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode2_p pc2 en_cn2 vref vref sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06

Xen_c3_n en_cn3 en_c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_c3_p en_cn3 en_c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcode3_n pc3 en_cn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcode3_p pc3 en_cn3 vref vref sky130_fd_pr__pfet_01v8 w=4.48 l=0.15 ad=1.299 as=1.299 pd=9.54 ps=9.54

* Drive the hysteresis plates
Xen_hys_n en_hysn en_hys vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_hys_p en_hysn en_hys vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhys_n phys en_hysn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhys_p phys en_hysn vref vref sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* Drive the bias plates
* The bias plates fall through the resistor (3 ns with the drawn plates' load at ss), slower than the
* reference plates rise through 1 kOhm, and rise hard within t_no, before the input plates fall. With the
* resistor on both edges the falling input plates dragged pbp and both gates to -0.4 V. A fall that runs on
* past the end of the OTA hold still moves out when sample B closes.
Xbias_in_n phi_cbn phi_cb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_in_p phi_cbn phi_cb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xbias_up_n pbp_up phi_cbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_up_p pbp_up phi_cbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_p pbp pbp_up vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xbias_n pbp_down phi_cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_r pbp_down pbp vss sky130_fd_pr__res_high_po_0p35 l=1.2

.ends kazmon_switches
