* Kazmon bias

.subckt kazmon_bias vdd vss pbias nbias vaz ready iref

* Set the reference current with a beta multiplier
xm4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ wide, so Vsg stays near Vth and the loop keeps its current down to 1.1 V at ss -40 C
xm3 ntop pgate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 1:1 with xm4
xrc ntop nbias vss sky130_fd_pr__res_high_po_0p35 l=260 $ lifts ntop above nbias by the vaz clamp level
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, so its gate is nbias by definition
xm2a pgate nbias nsource vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xm2a to xm2d: four units for K = 4
xm2b pgate nbias nsource vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c pgate nbias nsource vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2d pgate nbias nsource vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb nsource iref vss sky130_fd_pr__res_high_po_0p35 l=62 $ 1.0 uA at tt 27 C, returned through iref to vss one level up

* Start the loop from the zero-current state
xs1a start vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ xs1a to xs1d: long stack, about 0.13 uA at tt once the loop runs
xs1b pull1 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1c pull2 vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1d pull3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit outweighs the stack about seven times, so start falls once nbias is up
xs3 pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small kick into xm4, off below 1 pA in operation

* Copy the reference to pbias
xp1a pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xp1a, xp1b: two units, 2 uA
xp1b pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2a pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xp2a, xp2b: two PMOS units at 1 uA each
xp2b pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF to vdd holds Vsg against drain kicks of 30 load units and follows rail ripple

* Derive vaz from a replica of one pair device below a tail drop
xa1 arep arep vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ pair density (2.5 uA per W/L 200) at 3 uA
xrm arep vaz vss sky130_fd_pr__res_high_po_0p35 l=115 $ tail saturation margin, 0.28 V at ss -40 C, 0.35 V at tt, 0.45 V at ff 125 C
xa2a vaz nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xa2a to xa2c: three units, 3 uA
xa2b vaz nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2c vaz nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3a vdd ntop vaz vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xa3a to xa3c: clamp, three units to carry the whole sink current
xa3b vdd ntop vaz vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3c vdd ntop vaz vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter vaz and hold it against the gate charge
xch1 vss vaz vss vss sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ xch1, xch2: PMOS in accumulation with the well at vss, about 8 pF in all
xch2 vss vaz vss vss sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Compare a tail and pair replica with half the reference
xr1 rtail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tail unit
xrr rtail rsource vss sky130_fd_pr__res_high_po_0p35 l=400 $ handicap, so ready falls before the real tail leaves saturation
xr2 sense vaz rsource rsource sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ pair density at 1 uA
xr3 sense nbias rstack vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xr3, xr4: two units in series, 0.44 of the reference
xr4 rstack nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr7 sense start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds sense low while the loop is dead

* Add hysteresis while ready is low
* Use w=0.5 in xr6a and xr6b, because the kit's nfet_01v8 at w=0.42 l=20 returns NaN at zero Vds at ss -40 C.
xr5 sense readyb rhys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr6a rhys nbias rhys2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ xr6a, xr6b: about 0.03 of the reference, 35 to 50 mV of rail
xr6b rhys2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Buffer ready to full swing
xi1 readyb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, to limit crossbar current while sense moves
xi2 readyb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one kit gate input
xi4 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kazmon_bias
