Kazmon trip point noise estimate

* Feed the supply and the reference
vsupply vdd 0 {vdd}
vreference vref_pin 0 {vref}
rreference vref_pin vref 1k

* Set the phases, reset with compare=0 and compare with compare=1
.param compare=0
vphi_r phi_r 0 {(1 - compare)*vdd}
vphi_a phi_a 0 {(1 - compare)*vdd}
vphi_c phi_c 0 {compare*vdd}
vphi_cb phi_cb 0 {compare*vdd}
vphi_b phi_b 0 {compare*vdd}
vphi_h phi_h 0 0
ven_c0 en_c0 0 0
ven_c1 en_c1 0 0
ven_c2 en_c2 0 0
ven_c3 en_c3 0 {compare*vdd}
ven_hys en_hys 0 0
vlatch latch 0 0
vclr clr 0 0

* Drive the input through one array unit per gate
vinput input 0 dc 0 ac 1
xinput_r fgr input sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xinput_f fgf 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
iprobe 0 fgr dc 0 ac 0
isample 0 a dc 0 ac 0

* Hold the floating gates at their reset levels for the operating point
* 1 TOhm puts the pole near 0.1 Hz and adds under 1 nV/rtHz above 100 kHz.
rhold_r fgr vaz 1T
rhold_f fgf out 1T

* Place the blocks
xbias vdd 0 pbias nbias vaz ready 0 kazmon_bias
xcore vdd 0 fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp kazmon_core
xota vdd 0 pbias tail d1 d2 out phi_h 0 kazmon_ota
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

* Check the poly resistor's thermal noise on a lone nulling resistor
vresistor resistor_in 0 dc 0 ac 0
xresistor resistor_in resistor_out 0 sky130_fd_pr__res_high_po_0p35 l=12
iresistor 0 resistor_out dc 1u
cresistor resistor_out 0 1p

* Read the temperature
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1

* Check the poly resistor's thermal noise
op
let kelvin = v(kelvin)
let resistor_kohm = v(resistor_out)*1e-3/1e-6
set op_plot = $curplot
noise v(resistor_out) vresistor dec 10 100k 1meg
set resistor_plot = $curplot
setplot const
let resistor_noise = {$resistor_plot}.onoise_total^2/9e5
let resistor_noise_ratio = resistor_noise/(4*1.380649e-23*{$op_plot}.kelvin*{$op_plot}.resistor_kohm*1e3)
let kelvin = {$op_plot}.kelvin

* Sample the gates at the end of reset
noise v(fgr,fgf) vinput dec 20 100k 10g
setplot previous
set reset_plot = $curplot
ac dec 20 100k 10g
set loop_plot = $curplot

* Take k1, the gate and sample capacitances and the open-loop gain in compare
alterparam compare=1
reset
ac lin 1 1meg 1meg
let slope = mag(v(fgr) - v(fgf))
let gain = mag(v(out)/(v(fgr) - v(fgf)))
set slope_plot = $curplot
alter vinput ac = 0
alter iprobe ac = 1
alter isample ac = 1
ac lin 1 1meg 1meg
let gate_pf = 1e12/(2*pi*1e6*mag(v(fgr)))
let sample_pf = 1e12/(2*pi*1e6*mag(v(a)))
set gate_plot = $curplot
setplot const
let k1 = 80*{$slope_plot}.slope/(1 - {$slope_plot}.slope)
let gate_pf = {$gate_plot}.gate_pf
let sample_pf = {$gate_plot}.sample_pf
let ktc_gate_uv = 1e6*sqrt(2*1.380649e-23*kelvin/(gate_pf*1e-12))

* Refer the open-loop noise to the rail
* The input is one of the 80 rail units.
alter vinput ac = 1
alter iprobe ac = 0
alter isample ac = 0
noise v(out) vinput dec 20 100k 10g
setplot previous
set compare_plot = $curplot
setplot const

* Weight the spectra by the decision
* B - A integrates the gate difference over the 80 ns from the end of the hold to the fall of phi_b,
* centred 60 ns after the gates are released. The OTA's noise frozen on the gates and the same noise in
* that window cancel below about 3 MHz, so their common part is subtracted with its phase. It is taken
* as the smaller of the open-loop spectrum and the reset spectrum over the loop's gain.
let f = {$reset_plot}.frequency
let df = f*ln(10)/20
let points = length(f)
let loop = {$loop_plot}.v(fgf)/{$loop_plot}.v(fgr)
let reset_psd = ({$reset_plot}.onoise_spectrum/k1)^2
let compare_psd = ({$compare_plot}.inoise_spectrum/80)^2
let shared_psd = reset_psd/mag(loop)^2
let index = 0
while index < points
  if compare_psd[index] < shared_psd[index]
    let shared_psd[index] = compare_psd[index]
  end
  let index = index + 1
end
let x = pi*f*80e-9
let window = sin(x)/x
let delay = 2*pi*f*60e-9
let cross = real(loop)*cos(delay) - imag(loop)*sin(delay)

* Add the kT/C of samples A and B over the gain to B - A
let integrator_gain = 2*pi*1e6*{$slope_plot}.gain*80e-9
let samples_rail_uv = 1e6*sqrt(2*1.380649e-23*kelvin/(sample_pf*1e-12))/(integrator_gain*k1)

* Sum in power at the rail
let reset_rail_uv = 1e6*sqrt(points*mean(reset_psd*df))
let reset_gate_uv = k1*reset_rail_uv
let compare_rail_uv = 1e6*sqrt(points*mean(window^2*compare_psd*df))
let uncorrelated_rail_uv = sqrt(reset_rail_uv^2 + compare_rail_uv^2 + samples_rail_uv^2)
let estimate_rail_uv = sqrt(1e12*points*mean((reset_psd + window^2*compare_psd - 2*window*cross*shared_psd)*df) + samples_rail_uv^2)
print resistor_noise_ratio k1 gate_pf ktc_gate_uv reset_gate_uv reset_rail_uv compare_rail_uv sample_pf integrator_gain samples_rail_uv uncorrelated_rail_uv estimate_rail_uv
.endc

.end
