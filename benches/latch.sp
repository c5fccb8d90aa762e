* Kazmon latch offset referred to the rail
.include ../spice/kazmon_bias.spice
.include ../spice/kazmon_core.spice
.include ../spice/kazmon_ota.spice
.include ../spice/kazmon_switches.spice

* Threshold, code bits and the two rail levels that bracket it
.param vth={1.500 + 0.015*code} va={vth + 0.015} vb={vth - 0.015}
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}

* Sequencer delay step at the corner (tt 3.9 ns, ss at 1.45 V 5.4 ns, ff at 1.98 V 2.9 ns)
.param tno={vdd < 1.6 ? 5.4n : (vdd > 1.9 ? 2.9n : 3.9n)}

* Two compares, rail first at va and then at vb
.param ta=1.5u tcycle=1.2u tb={ta + tcycle}
vrail rail_src 0 pwl(0 {va} {ta + 0.2u} {va} {ta + 0.4u} {vb})
rrail rail_src rail 1

* Reference through 1 kOhm
vref vref_src 0 {vref}
rref vref_src vref 1k

* Phase drivers, kit inverters on the rail fed from the digital domain through 50 Ohm
* Each source is the complement of its phase, in the order of the sequencer's taps after the rising
* clock edge at ta and tb and after the falling edge 100 ns later.
.param hi={vio}
vin_r in_r_src 0 pulse(0 {hi} {ta} 1n 1n {100n + 4*tno - 1n} {tcycle})
vin_h in_h_src 0 pulse({hi} 0 {ta + tno} 1n 1n {3*tno - 1n} {tcycle})
vin_a in_a_src 0 pulse(0 {hi} {ta + 2*tno} 1n 1n {100n + 3*tno} {tcycle})
vin_b in_b_src 0 pulse({hi} 0 {ta + 2*tno} 1n 1n {100n - 2*tno - 1n} {tcycle})
vin_c in_c_src 0 pulse({hi} 0 {ta + 2*tno} 1n 1n {100n + tno - 1n} {tcycle})
vin_cb in_cb_src 0 pulse({hi} 0 {ta + 3*tno} 1n 1n {100n - tno - 1n} {tcycle})
vin_g in_g_src 0 pulse({hi} 0 {ta + 100n + 4*tno} 1n 1n {tno - 1n} {tcycle})
vhigh in_high 0 {hi}

* Each code bit's driver takes phi_c's input when the bit is set, else a steady high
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
xphi_b in_b_src phi_b rail phase
xphi_c in_c_src phi_c rail phase
xphi_cb in_cb_src phi_cb rail phase
xphi_g in_g_src phi_g rail phase
xen_hys in_high en_hys rail phase
xen_c0 in_c0_src en_c0 rail phase
xen_c1 in_c1_src en_c1 rail phase
xen_c2 in_c2_src en_c2 rail phase
xen_c3 in_c3_src en_c3 rail phase

* Front end on the rail, schematics throughout
xbias rail 0 pbias nbias vaz ready 0 kazmon_bias
xcore rail 0 fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp kazmon_core
xota rail 0 pbias tail d1 d2 out phi_h phi_g kazmon_ota
xswitch rail 0 vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp
+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys kazmon_switches
cw_out out 0 8f
cw_a a 0 2f
cw_b b 0 2f

* Latch test path on its own supply at the threshold
* A second switch block holds A at vaz and B at vaz plus a difference that steps up by dstep in each
* 100 ns cycle, and the drawn latch fires on its hold capacitors. The gate reset switches stay open.
* The difference is a PWL source in series with a copy of vaz, because a behavioural source with a
* stepped term cost ngspice about forty time points a nanosecond while B tracked.
.param dlow=-11m dstep=0.7m
vhold hold 0 {vth}
evaz vaz_copy 0 vaz 0 1
vstair out_t vaz_copy pwl(0 0
+ 62n 0 63n {dlow + 0*dstep} 102n {dlow + 0*dstep} 103n 0
+ 162n 0 163n {dlow + 1*dstep} 202n {dlow + 1*dstep} 203n 0
+ 262n 0 263n {dlow + 2*dstep} 302n {dlow + 2*dstep} 303n 0
+ 362n 0 363n {dlow + 3*dstep} 402n {dlow + 3*dstep} 403n 0
+ 462n 0 463n {dlow + 4*dstep} 502n {dlow + 4*dstep} 503n 0
+ 562n 0 563n {dlow + 5*dstep} 602n {dlow + 5*dstep} 603n 0
+ 662n 0 663n {dlow + 6*dstep} 702n {dlow + 6*dstep} 703n 0
+ 762n 0 763n {dlow + 7*dstep} 802n {dlow + 7*dstep} 803n 0
+ 862n 0 863n {dlow + 8*dstep} 902n {dlow + 8*dstep} 903n 0
+ 962n 0 963n {dlow + 9*dstep} 1002n {dlow + 9*dstep} 1003n 0
+ 1062n 0 1063n {dlow + 10*dstep} 1102n {dlow + 10*dstep} 1103n 0
+ 1162n 0 1163n {dlow + 11*dstep} 1202n {dlow + 11*dstep} 1203n 0
+ 1262n 0 1263n {dlow + 12*dstep} 1302n {dlow + 12*dstep} 1303n 0
+ 1362n 0 1363n {dlow + 13*dstep} 1402n {dlow + 13*dstep} 1403n 0
+ 1462n 0 1463n {dlow + 14*dstep} 1502n {dlow + 14*dstep} 1503n 0
+ 1562n 0 1563n {dlow + 15*dstep} 1602n {dlow + 15*dstep} 1603n 0
+ 1662n 0 1663n {dlow + 16*dstep} 1702n {dlow + 16*dstep} 1703n 0
+ 1762n 0 1763n {dlow + 17*dstep} 1802n {dlow + 17*dstep} 1803n 0
+ 1862n 0 1863n {dlow + 18*dstep} 1902n {dlow + 18*dstep} 1903n 0
+ 1962n 0 1963n {dlow + 19*dstep} 2002n {dlow + 19*dstep} 2003n 0
+ 2062n 0 2063n {dlow + 20*dstep} 2102n {dlow + 20*dstep} 2103n 0
+ 2162n 0 2163n {dlow + 21*dstep} 2202n {dlow + 21*dstep} 2203n 0
+ 2262n 0 2263n {dlow + 22*dstep} 2302n {dlow + 22*dstep} 2303n 0
+ 2362n 0 2363n {dlow + 23*dstep} 2402n {dlow + 23*dstep} 2403n 0
+ 2462n 0 2463n {dlow + 24*dstep} 2502n {dlow + 24*dstep} 2503n 0
+ 2562n 0 2563n {dlow + 25*dstep} 2602n {dlow + 25*dstep} 2603n 0
+ 2662n 0 2663n {dlow + 26*dstep} 2702n {dlow + 26*dstep} 2703n 0)
vtest_r phi_r_t 0 0
vtest_c phi_c_t 0 0
xsample hold 0 vref 0 out_t 0 0 a_t b_t prail_t pref_t pc0_t pc1_t pc2_t pc3_t phys_t pbp_t
+ phi_r_t phi_c_t phi_c_t phi_a_t phi_b_t phi_c_t phi_c_t phi_c_t phi_c_t phi_c_t kazmon_switches
cw_a_t a_t 0 2f
cw_b_t b_t 0 2f

* Test path phases: A taken and B tracking at k2, B taken at the falling edge 50 ns in, clr to k1,
* latch k1 to k5, then A tracks again
vtest_a src_a_t 0 pulse({vth} 0 {50n + 2*tno} 1n 1n {50n + 3*tno} 100n)
vtest_b src_b_t 0 pulse(0 {vth} {50n + 2*tno} 1n 1n {50n - 2*tno - 1n} 100n)
vtest_l src_l_t 0 pulse(0 {vth} {100n + tno} 1n 1n {4*tno - 1n} 100n)
vtest_k src_k_t 0 pulse(0 {vth} 100n 1n 1n {tno - 1n} 100n)
xbuf_a src_a_t 0 0 hold hold phi_a_t sky130_fd_sc_hd__buf_2
xbuf_b src_b_t 0 0 hold hold phi_b_t sky130_fd_sc_hd__buf_2
xbuf_l src_l_t 0 0 hold hold latch_t sky130_fd_sc_hd__buf_2
xbuf_k src_k_t 0 0 hold hold clr_t sky130_fd_sc_hd__buf_1
xdut hold 0 a_t b_t latch_t clr_t dec_t valid_t kazmon_latch
cw_latch_t latch_t 0 5f

* Levels that show the bias started
.tran 0.5n {tb + 0.15u}
.meas tran ready_v find v(ready) at={ta - 1n}
.meas tran vaz_v find v(vaz) at={ta - 1n}
.meas tran out_reset_v find v(out) at={ta - 1n}

.control
set num_threads=1
save v(ready) v(vaz) v(out) v(a) v(b) v(phi_b) v(rail) v(a_t) v(b_t) v(latch_t) v(dec_t) v(hold)
run

* Take B - A as phi_b falls in each compare, 30 mV of rail apart
let sampled = v(b) - v(a)
let closed = 0.05*v(rail)[0]
meas tran sampled_high find sampled when v(phi_b)=$&closed fall=1
meas tran sampled_low find sampled when v(phi_b)=$&closed fall=2
let gain = (sampled_high - sampled_low)/0.03

* Find the B - A at which the drawn latch's decision changes
* Near the offset the decision can change more than once, so the offset is the middle of the span
* from the first change to the last.
let held = v(b_t) - v(a_t)
let half = 0.5*v(hold)[0]
let cycles = 27
meas tran held_first find held when v(latch_t)=$&half rise=2
meas tran decision find v(dec_t) when v(latch_t)=$&half fall=2
let previous_held = held_first
let changes = 0
let first_mv = 0
let last_mv = 0
let step_mv = 0
let k = 3
while k <= cycles
  meas tran held_now find held when v(latch_t)=$&half rise=$&k
  meas tran dec_now find v(dec_t) when v(latch_t)=$&half fall=$&k
  if abs(dec_now - decision) > half
    if changes = 0
      let first_mv = 500*(previous_held + held_now)
      let step_mv = 1000*(held_now - previous_held)
    end
    let last_mv = 500*(previous_held + held_now)
    let changes = changes + 1
    let decision = dec_now
  end
  let previous_held = held_now
  let k = k + 1
end
if changes - 2*floor(changes/2) > 0.5
  let offset_mv = (first_mv + last_mv)/2
  let spread_mv = last_mv - first_mv
  let trip_error_mv = offset_mv/gain
  print changes step_mv spread_mv offset_mv sampled_high sampled_low gain trip_error_mv
else
  echo latch: the decision changed $&changes times over the steps, no offset found
  print changes
end
.endc

.end
