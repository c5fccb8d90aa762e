Kazmon kickback of the samples and latch

* Feed the supply and the reference
vsupply vdd 0 {vdd}
vreference vref_pin 0 {vref}
rreference vref_pin vref 1k

* Drive the phases through kit buffers in the order of one sequencer cycle
* The first 200 ns are reset. tno is the sequencer's delay step at tt, and the taps k1 to k5 follow
* the clock by 1 to 5 steps: phi_h k1 to k5, phi_b k2 to the falling clock, clr the falling clock
* to k1 falling, latch k1 falling to k5 falling, phi_r k4 falling to the rising clock, phi_g k4 falling
* to k5 falling, phi_a after latch to k2.
.param tno=6.5n vstep=0
vclk_r src_r 0 pulse({vdd} 0 200n 1n 1n {100n + 4*tno - 1n} 200n)
vclk_a src_a 0 pulse({vdd} 0 {200n + 2*tno} 1n 1n {100n + 3*tno - 1n} 200n)
vclk_h src_h 0 pulse(0 {vdd} {200n + tno} 1n 1n {4*tno - 1n} 200n)
vclk_b src_b 0 pulse(0 {vdd} {200n + 2*tno} 1n 1n {100n - 2*tno - 1n} 200n)
vclk_l src_l 0 pulse(0 {vdd} {300n + tno} 1n 1n {4*tno - 1n} 200n)
vclk_c src_c 0 pulse(0 {vdd} 300n 1n 1n {tno - 1n} 200n)
vclk_g src_g 0 pulse(0 {vdd} {300n + 4*tno} 1n 1n {tno - 1n} 200n)
xbuf_r src_r 0 0 vdd vdd phi_r sky130_fd_sc_hd__buf_2
xbuf_a src_a 0 0 vdd vdd phi_a sky130_fd_sc_hd__buf_2
xbuf_h src_h 0 0 vdd vdd phi_h sky130_fd_sc_hd__buf_2
xbuf_b src_b 0 0 vdd vdd phi_b sky130_fd_sc_hd__buf_2
xbuf_l src_l 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
xbuf_c src_c 0 0 vdd vdd clr sky130_fd_sc_hd__buf_1
xbuf_g src_g 0 0 vdd vdd phi_g sky130_fd_sc_hd__buf_2

* Hold the plates at their reset levels
* The gates then move only by the injected difference.
vphi_c phi_c 0 0
vphi_cb phi_cb 0 0
ven_c0 en_c0 0 0
ven_c1 en_c1 0 0
ven_c2 en_c2 0 0
ven_c3 en_c3 0 0
ven_hys en_hys 0 0

* Inject the input difference on fgr through one array unit per gate
vinject_r inject_r_src 0 pulse(0 {vstep} {200n + 2*tno} 1n 1n {100n - 1n} 200n)
rinject_r inject_r_src inject_r 1k
xinject_r fgr inject_r sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xinject_f fgf 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* Place the blocks
xbias vdd 0 pbias nbias vaz ready 0 kazmon_bias
xcore vdd 0 fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp kazmon_core
xota vdd 0 pbias tail d1 d2 out phi_h phi_g kazmon_ota
xswitches vdd 0 vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp
+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys kazmon_switches
xlatch vdd 0 a b latch clr dec valid kazmon_latch

* Add the estimated wire loads of the top level
cw_fgr fgr 0 2f
cw_fgf fgf 0 2f
cw_out out 0 8f
cw_a a 0 2f
cw_b b 0 2f
cw_tail tail 0 3f
cw_d1 d1 0 2f
cw_d2 d2 0 2f
cw_phi_r phi_r 0 8f
cw_phi_a phi_a 0 5f
cw_phi_b phi_b 0 5f
cw_phi_h phi_h 0 5f
cw_phi_g phi_g 0 5f
cw_latch latch 0 5f

* Run four compare cycles a probe and keep the fourth decision
* The gate difference is taken from just before the gates are released to the latch edge. Results are
* kept in the const plot, because each run opens a new plot.
.tran 0.5n 1.12u
.control
set num_threads=1
save v(vdd) v(fgr) v(fgf) v(a) v(b) v(dec)

* Probe both ends of the injected step
alterparam vstep = -1
reset
run
let difference = v(fgr) - v(fgf)
meas tran release find difference at=999n
meas tran latched find difference at=1.1044u
meas tran decision find v(dec) at=1.115u
let held = v(b) - v(a)
meas tran sampled find held at=1.1044u
set probe_plot = $curplot
setplot const
let gate = {$probe_plot}.latched - {$probe_plot}.release
let decided = {$probe_plot}.decision
let sample = {$probe_plot}.sampled
let supply = {$probe_plot}.v(vdd)[0]
let gate_low = gate
let sample_low = sample
let dec_low = decided
alterparam vstep = 1
reset
run
let difference = v(fgr) - v(fgf)
meas tran release find difference at=999n
meas tran latched find difference at=1.1044u
meas tran decision find v(dec) at=1.115u
let held = v(b) - v(a)
meas tran sampled find held at=1.1044u
set probe_plot = $curplot
setplot const
let gate = {$probe_plot}.latched - {$probe_plot}.release
let decided = {$probe_plot}.decision
let sample = {$probe_plot}.sampled
let gate_high = gate
let sample_high = sample
let dec_high = decided

* Take k1 from the gate's step per volt, times the 80 rail units per injection unit
let slope = (gate_high - gate_low)/2
let k1 = 80*slope/(1 - slope)
let gain = (sample_high - sample_low)/(gate_high - gate_low)

* Bisect on the injected step while the two ends decide apart
let low = -1
let high = 1
let count = 0
if abs(dec_high - dec_low) > 0.5*supply
  while count < 12
    let middle = (low + high)/2
    alterparam vstep = $&middle
    reset
    run
    let difference = v(fgr) - v(fgf)
    meas tran release find difference at=999n
    meas tran latched find difference at=1.1044u
    meas tran decision find v(dec) at=1.115u
let held = v(b) - v(a)
meas tran sampled find held at=1.1044u
    set probe_plot = $curplot
    setplot const
    let gate = {$probe_plot}.latched - {$probe_plot}.release
    let decided = {$probe_plot}.decision
let sample = {$probe_plot}.sampled
    if abs(decided - dec_low) < 0.5*supply
      let low = middle
      let gate_low = gate
      let sample_low = sample
    else
      let high = middle
      let gate_high = gate
      let sample_high = sample
    end
    destroy $probe_plot
    let count = count + 1
  end
  let kick_gate_mv = 500*(gate_low + gate_high)
  let kick_rail_mv = kick_gate_mv/k1
  let latch_mv = 500*(sample_low + sample_high)
  let latch_rail_mv = latch_mv/gain/k1
  print k1 gain kick_gate_mv kick_rail_mv latch_mv latch_rail_mv
end
.endc

.end
