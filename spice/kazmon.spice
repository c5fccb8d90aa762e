* Kazmon brown-out monitor, top level

.subckt kazmon vdd vss vref clk rst_n code0 code1 code2 code3 brownout_n

* Supply shares, one zero-volt source a block
vbias vdd vdd_bias 0
vota vdd vdd_ota 0
vswitch vdd vdd_switch 0
vlatch vdd vdd_latch 0
vseq vdd vdd_seq 0
vdelay vdd vdd_delay 0

* Reference current, returned from the bias
viref iref vss 0

* Analog blocks
xbias vdd_bias vss pbias nbias vaz ready iref kazmon_bias
xcore vdd vss fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp kazmon_core
xota vdd_ota vss pbias tail d1 d2 out phi_h phi_g kazmon_ota
xswitch vdd_switch vss vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp
+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys kazmon_switches
xlatch vdd_latch vss a b latch clr dec valid kazmon_latch

* Sequencer, kit cells from the synthesised netlist
xseq vdd_seq vss clk rst_n code0 code1 code2 code3 ready dec valid
+ phi_r phi_c phi_cb phi_a phi_b phi_h latch clr en_c0 en_c1 en_c2 en_c3 en_hys brownout_n
+ start k1 k2 k3 k4 k5 phi_g kazmon_seq
xdelay vdd_delay vss pbias nbias start k1 k2 k3 k4 k5 kazmon_delay

* Estimated wire loads of the routes between blocks
* Each load is the route alone, at about 0.08 fF per um of minimum-width met2. The switch block abuts
* the core's gate terminals, so fgr and fgf have no route.
cw_out out vss 8f $ 100 um
cw_a a vss 2f $ 25 um
cw_b b vss 2f $ 25 um
cw_vaz vaz vss 4f $ 50 um
cw_pbias pbias vss 10f $ 125 um
cw_nbias nbias vss 5f $ 62 um
cw_ready ready vss 5f $ 62 um
cw_dec dec vss 3f $ 38 um
cw_valid valid vss 3f $ 38 um
cw_phi_r phi_r vss 8f $ 100 um
cw_phi_c phi_c vss 8f $ 100 um
cw_phi_cb phi_cb vss 8f $ 100 um
cw_phi_a phi_a vss 5f $ 62 um
cw_phi_b phi_b vss 5f $ 62 um
cw_phi_h phi_h vss 5f $ 62 um
cw_phi_g phi_g vss 5f $ 62 um
cw_latch latch vss 5f $ 62 um
cw_clr clr vss 3f $ 38 um
cw_en_c0 en_c0 vss 3f $ 38 um
cw_en_c1 en_c1 vss 3f $ 38 um
cw_en_c2 en_c2 vss 3f $ 38 um
cw_en_c3 en_c3 vss 3f $ 38 um
cw_en_hys en_hys vss 3f $ 38 um
cw_start start vss 2f $ 25 um
cw_k1 k1 vss 2f $ 25 um
cw_k2 k2 vss 2f $ 25 um
cw_k3 k3 vss 2f $ 25 um
cw_k4 k4 vss 2f $ 25 um
cw_k5 k5 vss 2f $ 25 um
.ends kazmon
