Kazmon bias start-up
.param ramp_us=1
.param tmeas={ramp_us*1u+5u}

* Ramp the rail from 0 V through 1 Ohm
vrail rail 0 pwl(0 0 {ramp_us*1u} {vdd})
rrail rail vdd 1

* Feed the block through its own ammeter
vblock vdd vddb 0
xdut vddb 0 pbias nbias vaz ready iref kazmon_bias
viref iref 0 0

* Load pbias with the OTA tail (5 units) and second-stage loads (25 units)
xtail tailload pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rtail tailload 0 100k
xload stageload pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
rload stageload 0 20k

* Load nbias with four unit gates
xnload vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch a 1.35 pF gate onto vaz at 5 MHz
vclock clock 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
xswitch vaz clock gate 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate gate 0 sky130_fd_pr__cap_mim_m3_1 w=25.83 l=25.83

* Load ready with one kit inverter
xinv ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1

.tran 2n {ramp_us*1u+6u} 0 20n

* Measure 5 us after the ramp ends
.meas tran iref_ua find par('i(viref)*1e6') at={tmeas}
.meas tran vaz_v find v(vaz) at={tmeas}
.meas tran ready_v find v(ready) at={tmeas}
.meas tran pbias_v find v(pbias) at={tmeas}
.meas tran nbias_v find v(nbias) at={tmeas}
.meas tran idd_ua avg par('i(vblock)*1e6') from={tmeas-1u} to={tmeas}

.end
