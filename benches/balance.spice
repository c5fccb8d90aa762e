* Threshold, code bits and the two rail levels that bracket it
.param vth={1.500 + 0.015*code} va={vth + 0.015} vb={vth - 0.015}
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param ta=1.5u tb=2.7u

* Rail through 1 Ohm: start at the corner supply, then va for the first compare and vb for the second
vrail rail_src 0 pwl(0 {vdd} 0.3u {vdd} 0.5u {va} {ta + 0.2u} {va} {ta + 0.4u} {vb})
rrail rail_src rail 1

* Reference through 1 kOhm
vref vref_src 0 {vref}
rref vref_src vref 1k

* Phase drivers, kit inverters on the rail fed from the digital domain through 50 Ohm
* Each code bit's driver takes phi_c's input when the bit is set, else a steady high.
.param hi={vio}
vphi_r in_r_src 0 pwl(0 0 {ta} 0 {ta + 1n} {hi} {ta + 86n} {hi} {ta + 87n} 0 {tb} 0 {tb + 1n} {hi} {tb + 86n} {hi} {tb + 87n} 0)
vphi_h in_h_src 0 pwl(0 {hi} {ta + 1.5n} {hi} {ta + 2.5n} 0 {ta + 88n} 0 {ta + 89n} {hi} {tb + 1.5n} {hi} {tb + 2.5n} 0 {tb + 88n} 0 {tb + 89n} {hi})
vphi_a in_a_src 0 pwl(0 0 {ta + 3n} 0 {ta + 4n} {hi} {ta + 86n} {hi} {ta + 87n} 0 {tb + 3n} 0 {tb + 4n} {hi} {tb + 86n} {hi} {tb + 87n} 0)
vphi_c in_c_src 0 pwl(0 {hi} {ta + 3n} {hi} {ta + 4n} 0 {ta + 83n} 0 {ta + 84n} {hi} {tb + 3n} {hi} {tb + 4n} 0 {tb + 83n} 0 {tb + 84n} {hi})
vphi_cb in_cb_src 0 pwl(0 {hi} {ta + 5n} {hi} {ta + 6n} 0 {ta + 80n} 0 {ta + 81n} {hi} {tb + 5n} {hi} {tb + 6n} 0 {tb + 80n} 0 {tb + 81n} {hi})
vhigh in_high 0 {hi}
rc0a in_c0_src in_c_src {bit0 > 0.5 ? 1 : 1T}
rc0b in_c0_src in_high {bit0 > 0.5 ? 1T : 1}
rc1a in_c1_src in_c_src {bit1 > 0.5 ? 1 : 1T}
rc1b in_c1_src in_high {bit1 > 0.5 ? 1T : 1}
rc2a in_c2_src in_c_src {bit2 > 0.5 ? 1 : 1T}
rc2b in_c2_src in_high {bit2 > 0.5 ? 1T : 1}
rc3a in_c3_src in_c_src {bit3 > 0.5 ? 1 : 1T}
rc3b in_c3_src in_high {bit3 > 0.5 ? 1T : 1}
.subckt phase in_src out rail
rin in_src in 50
xinv in 0 0 rail rail out sky130_fd_sc_hd__inv_2
.ends phase
xphi_r in_r_src phi_r rail phase
xphi_h in_h_src phi_h rail phase
xphi_a in_a_src phi_a rail phase
xphi_b in_high phi_b rail phase
xphi_c in_c_src phi_c rail phase
xphi_cb in_cb_src phi_cb rail phase
xen_hys in_high en_hys rail phase
xen_c0 in_c0_src en_c0 rail phase
xen_c1 in_c1_src en_c1 rail phase
xen_c2 in_c2_src en_c2 rail phase
xen_c3 in_c3_src en_c3 rail phase

* Core with its bias, preamplifier and switch block
xbias rail 0 pbias nbias vaz ready 0 kazmon_bias
xcore rail 0 fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp kazmon_core
xota rail 0 pbias tail d1 d2 out phi_h 0 kazmon_ota
xswitch rail 0 vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp
+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys kazmon_switches

* Gate moves from the reset level, 60 ns into each compare
.tran 1n {tb + 0.15u}
.meas tran ready_v find v(ready) at={ta - 1n}
.meas tran vaz_v find v(vaz) at={ta - 1n}
.meas tran r0a find v(fgr) at={ta - 1n}
.meas tran f0a find v(fgf) at={ta - 1n}
.meas tran r1a find v(fgr) at={ta + 60n}
.meas tran f1a find v(fgf) at={ta + 60n}
.meas tran r0b find v(fgr) at={tb - 1n}
.meas tran f0b find v(fgf) at={tb - 1n}
.meas tran r1b find v(fgr) at={tb + 60n}
.meas tran f1b find v(fgf) at={tb + 60n}
.meas tran moved_a param='(r1a - r0a) - (f1a - f0a)'
.meas tran moved_b param='(r1b - r0b) - (f1b - f0b)'
.meas tran trip_v param='va + moved_a*(vb - va)/(moved_a - moved_b)'
.meas tran trip_error_mv param='(trip_v - vth)*1000'
