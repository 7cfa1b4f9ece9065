* ---------------------------------------------------------------------------
* r2r_classab.spice  folded-cascode summing stage and class-AB output
* ---------------------------------------------------------------------------
* The n pair folds into the top mirror and the p pair into the bottom one.
* The floating source sets the left branch, both mirrors copy it to the
* right, and the class-AB pair splits it between the output gates.

.subckt r2r_classab vdd vss dna dnb dpa dpb out vcp vcn vabn vabp

* top mirror, folds at the n pair drains
* lvt W/L 60/2: Vsg near 0.6 V at 26 uA, so the floating source keeps
* about 0.25 V across it at 1.71 V and -40 C; L = 2 um for output resistance
* at the 0.3 V that the cascodes leave across them
xm5   dnb  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm6   dna  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* top cascodes
xm7   tl  vcp dnb  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm8   gp  vcp dna  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* bottom mirror, folds at the p pair drains
xm9   dpb  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm10  dpa  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* bottom cascodes
xm11  bl  vcn dpb  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm12  gn  vcn dpa  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* floating current source
* same devices and gate biases as the class-AB pair, so the left branch
* current follows the output bias
xm13  tl  vabn bl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14  bl  vabp tl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* class-AB control
xm15  gp  vabn gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16  gn  vabp gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pair
* 24 times the bias stack devices, about 240 uA quiescent
xm17  out gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
xm18  out gn  vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* cascoded miller capacitors, 1.57 pF each
xcc1  dna  out sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc2  dpa  out sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* wire loads (estimates)
cwgp  gp  vss 10f
cwgn  gn  vss 10f
cwfr  dna  vss 10f
cwgr  dpa  vss 10f
cwout out vss 20f

.ends r2r_classab
