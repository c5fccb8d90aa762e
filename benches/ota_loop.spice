* Kazmon preamplifier loop gain, shared by the whole-circuit and drawn-block decks

* Feed the supply and the reference
vsupply vdd 0 {vdd}
vreference vref_pin 0 {vref}
rreference vref_pin vref 1k

* Hold the reset phase
vphi_r phi_r 0 {vdd}
vphi_a phi_a 0 {vdd}
vphi_c phi_c 0 0
vphi_cb phi_cb 0 0
vphi_b phi_b 0 0
vphi_h phi_h 0 0
ven_c0 en_c0 0 0
ven_c1 en_c1 0 0
ven_c2 en_c2 0 0
ven_c3 en_c3 0 0
ven_hys en_hys 0 0
vlatch latch 0 0
vclr clr 0 0

* Place the blocks
xbias vdd 0 pbias nbias vaz ready 0 kazmon_bias
xcore vdd 0 fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp kazmon_core
xota vdd 0 pbias tail d1 d2 amp phi_h 0 kazmon_ota
xswitches vdd 0 vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp
+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys kazmon_switches
xlatch vdd 0 a b latch clr dec valid kazmon_latch

* Add the estimated wire loads of the top level
cw_out out 0 8f
cw_a a 0 2f
cw_b b 0 2f

* Break the loop at the amplifier output
* Voltage and current are injected in turn and combined by Middlebrook's double injection, which keeps
* the amplifier loaded by the gate, sample A and the latch. An inductor break here would unload it.
vinject out amp dc 0 ac 1
iinject 0 out dc 0 ac 0

.control
set num_threads=1

* Show the reset point
op
let vsd_tail_v = v(vdd) - v(tail)
let vsd_pair_v = v(tail) - v(d2)
let out_v = v(amp)
let vaz_v = v(vaz)
let idd_ua = -1e6*i(vsupply)
print vsd_tail_v vsd_pair_v out_v vaz_v idd_ua

* Inject voltage
ac dec 40 1e3 1e9
let loop_v = -v(amp)/v(out)
set voltage_plot = $curplot

* Inject current
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1e3 1e9
let loop_i = i(vinject)/(1 - i(vinject))

* Combine and measure
let loop = ({$voltage_plot}.loop_v*loop_i - 1)/({$voltage_plot}.loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain_db = loop_db[0]
let ugf = -1
meas ac ugf when loop_db=0 fall=1
if ugf > 0
  meas ac phase_ugf find loop_phase when loop_db=0 fall=1
  let pm_deg = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  print pm_deg ugf_mhz gain_db
end
.endc
