* Kazmon decision latch

.subckt kazmon_latch vdd vss a b latch clr dec valid

* Make the clock complement
Xlbp latchb latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and reset gates, about 20 fF
Xlbn latchb latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail, on while latch is high
Xtail tail latchb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for a small drop, l above minimum for leakage at ff and 125 C

* Input pair
* The area sets the offset: 5.86 mV um per device in the kit gives 4.1 mV sigma for the pair.
* Keep l short because pfet_01v8 needs about 0.2 V more gate drive at l = 0.5 um.
Xina pa a tail vdd sky130_fd_pr__pfet_01v8 w=22 l=0.18 ad=6.38 as=6.38 pd=44.58 ps=44.58
Xinb pb b tail vdd sky130_fd_pr__pfet_01v8 w=22 l=0.18 ad=6.38 as=6.38 pd=44.58 ps=44.58

* Cross-coupled pair
Xcpa outa outb pa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ minimum l for the lowest threshold, the stack is short of headroom at 1.45 V
Xcpb outb outa pb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcna outa outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l = 0.5 um has the lowest nfet threshold and area for matching
Xcnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset to vss while latch is low
Xrpa pa latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the reset has the whole low phase
Xrpb pb latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xroa outa latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrob outb latchb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Sense each output
* Every gate below is near minimum size and loads outa and outb equally.
* Logic pfets use l = 0.18 um because l = 0.15 um leaks about 0.2 uA per um at ff and 125 C.
Xiap ia outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xian ia outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xibp ib outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xibn ib outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Decode a resolved state
* seta_n is low only while outa is high, outb low and latch high. Gating with latch keeps a pair
* that is still unresolved when latch falls from setting valid while it resets.
Xsap1 seta_n outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsap2 seta_n ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsap3 seta_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsan1 seta_n outa sam1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsan2 sam1 ib sam2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsan3 sam2 latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsbp1 setb_n outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsbp2 setb_n ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsbp3 setb_n latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsbn1 setb_n outb sbm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsbn2 sbm1 ia sbm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsbn3 sbm2 latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Hold the decision
Xqp1 q seta_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqn1 q seta_n qm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqn2 qm qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqbp1 qb setb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqbn1 qb setb_n qbm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xqbn2 qbm q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Drive dec
Xdecp dec qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdecn dec qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Flag a resolved evaluation
Xrsp1 resolved seta_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrsp2 resolved setb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrsn1 resolved seta_n rsm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrsn2 rsm setb_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Hold valid, cleared by clr
Xvp1 vm1 clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xvp2 vh vb vm1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xvn1 vh clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xvn2 vh vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xvbp1 vm2 resolved vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xvbp2 vb vh vm2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xvbn1 vb resolved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xvbn2 vb vh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Drive valid
Xvalp valid vhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvaln valid vhb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xvhbp vhb vh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xvhbn vhb vh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends kazmon_latch
