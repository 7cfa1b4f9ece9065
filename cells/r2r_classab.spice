* ---------------------------------------------------------------------------
* r2r_classab.spice  folded-cascode summing stage and class-AB output
* ---------------------------------------------------------------------------
* The n pair folds into the top mirror and the p pair into the bottom one.
* The floating source sets the left branch, both mirrors copy it to the
* right, and the class-AB pair splits it between the output gates.

.subckt r2r_classab vdd vss dna dnb dpa dpb out vcp vcn vabn vabp vfcn vfcp

* top mirror, folds at the n pair drains
* W/L 48/2 (bottom 16/2) keeps the mirrors out of weak inversion, which
* holds down their thermal noise, and saturated with 0.3 V at ff, 105 C
xm5   dnb  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xm6   dna  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* top cascodes
* W = 20 um keeps them saturated under the output pmos gate at ff, 105 C
xm7   tl  vcp dnb  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm8   gp  vcp dna  vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* bottom mirror, folds at the p pair drains
xm9   dpb  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm10  dpa  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* bottom cascodes
xm11  bl  vcn dpb  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm12  gn  vcn dpa  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* floating current source
* its gate biases stack a mirror copy under a copy of xm13 or xm14, so the
* left branch holds 20 uA while the mirror voltages move with the tails
xm13  tl  vfcn bl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14  bl  vfcp tl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* class-AB control
xm15  gp  vabn gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16  gn  vabp gp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pair
* 24 times the bias stack devices, about 250 uA quiescent. The pmos is at
* L = 0.5 um so that its gate sits low enough for the right cascode to stay
* saturated at ff, 105 C
xm17  out gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 nf=18 ad=10.44 as=11.6 pd=78.32 ps=88.9
xm18  out gn  vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* cascoded miller capacitors, 1.1 pF each
xcc1  dna  out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
xcc2  dpa  out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5

* wire loads (estimates)
cwgp  gp  vss 10f
cwgn  gn  vss 10f
cwfr  dna  vss 10f
cwgr  dpa  vss 10f
cwout out vss 20f

.ends r2r_classab
