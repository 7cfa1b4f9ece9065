* ---------------------------------------------------------------------------
* r2r_classab.spice  folded-cascode summing stage and class-AB output
* ---------------------------------------------------------------------------
* The n pair folds into the top mirror and the p pair into the bottom one.
* The floating source sets the left branch, both mirrors copy it to the
* right, and the class-AB pair splits it between the output gates.

.subckt r2r_classab vdd vss dna dnb dpa dpb out vcp vcn vabn vabp vfcn vfcp

* top mirror, folds at the n pair drains
* 42/1: short enough that its gate pole stays clear of the crossover with
* the 160 um n pair on the fold, wide enough to stay saturated with the
* 0.24 V that vcp leaves it at ff, 105 C
xm5   dnb  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32
xm6   dna  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

* top cascodes
* 160 um holds them near weak inversion, so their saturation voltage fits
* under the mirror gate at ff, 105 C with the n pair off
xm7   tl  vcp dnb  vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xm8   gp  vcp dna  vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* bottom mirror, folds at the p pair drains
* 6/2 runs it in strong inversion: its thermal noise was half the input
* noise at 16/2. vcn sets the fold at 0.3 V to give it the headroom.
xm9   dpb  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm10  dpa  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* bottom cascodes
xm11  bl  vcn dpb  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm12  gn  vcn dpa  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* floating current source
* 14 uA in the left branch. Its gate biases stack a mirror copy under a
* copy of xm13 or xm14, so it follows the mirror voltages as the tails
* move. Both devices sit near weak inversion, so that 0.2 V across them
* is enough at ss, 1.71 V, -40 C. The pmos well rides on its source,
* as in its bias copy, to keep the body effect out of that stack.
xm13  tl  vfcn bl vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.5 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
xm14  bl  vfcp tl tl  sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.5 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56

* class-AB control
* four times the first sizes at the same current: lower gate voltages
* give the bias stacks room at 1.71 V. Pmos well on its source as above.
xm15  gp  vabn gn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm16  gn  vabp gp gp  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* output pair
* 24 times the bias stack copies, about 250 uA quiescent. The pmos is at
* L = 0.5 um so that its gate sits low enough for the right cascode to stay
* saturated at ff, 105 C
xm17  out gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.5 nf=18 ad=10.44 as=11.6 pd=78.32 ps=88.9
xm18  out gn  vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* cascoded miller capacitors, 1.3 pF each
* sized with G0 near 300 uS for the same unity-gain frequency
xcc1  dna  out sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcc2  dpa  out sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7

.ends r2r_classab
