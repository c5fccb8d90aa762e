* Small extracted core for the coupling tests
.subckt kazmon_core vdd vss fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp
X0 fgr prail sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Cw0 fgr prail 1e-15
Cw1 prail fgr 0.5f
Cw2 pref fgf 2.5e-16
Cw3 fgf pc3 2a
Cw4 d1 d2 1f
.ends kazmon_core
