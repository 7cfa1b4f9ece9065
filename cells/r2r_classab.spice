* ---------------------------------------------------------------------------
* r2r_classab.spice  folded-cascode summing stage and class-AB output
* ---------------------------------------------------------------------------
* The n pair folds into the top mirror and the p pair into the bottom one.
* The floating source sets the left branch, both mirrors copy it to the
* right, and the class-AB pair splits it between the output gates.

.subckt r2r_classab vdd vss dna dnb dpa dpb out vcp vcn vabn vabp vfcn vfcp

* top mirror, folds at the n pair drains
* L = 1 um keeps its gate pole clear of the crossover with the 160 um n pair
* on the fold. The width shares the headroom that vcp leaves at ff, 1.71 V,
* 105 C between the mirror at 1.65 V and the left cascode at 0.15 V.
xm5   dnb  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44.4 l=1 nf=6 ad=6.438 as=8.584 pd=46.14 ps=61.52
xm6   dna  tl  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44.4 l=1 nf=6 ad=6.438 as=8.584 pd=46.14 ps=61.52

* top cascodes
* 160 um holds them near weak inversion, so their saturation voltage fits
* under the mirror gate at ff, 105 C with the n pair off
xm7   tl  vcp dnb  vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xm8   gp  vcp dna  vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* bottom mirror, folds at the p pair drains
* W/L = 3 runs it in strong inversion: its thermal noise was half the
* input noise at 16/2. vcn sets the fold at 0.3 V to give it the headroom.
* Fingers of 2.4 um keep the device out of the nfet_01v8_lvt bins whose
* Pclm is negative (about 5 to 7 um in all, split into fingers).
xm9   dpb  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.6 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76
xm10  dpa  bl  vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.6 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76

* bottom cascodes
* At L = 0.35 um their gate-source voltage less saturation voltage is
* largest, so gn can fall further before xm12 leaves saturation.
xm11  bl  vcn dpb  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm12  gn  vcn dpa  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* floating current source
* About 16 uA in the left branch at tt. Its gate biases stack a mirror copy under a
* copy of xm13 or xm14, so it follows the mirror voltages as the tails
* move. Both devices sit near weak inversion, so that 0.2 V across them
* is enough at ss, 1.71 V, -40 C. The pmos well rides on its source,
* as in its bias copy, to keep the body effect out of that stack.
xm13  tl  vfcn bl vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.5 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm14  bl  vfcp tl tl  sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.5 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

* class-AB control
* The branch is split unevenly. xm15 takes under a tenth of it, about
* 0.17 V over threshold, and xm16, wide and in weak inversion, the rest.
* With out at 1.65 V on 1.71 V, gp falls only about 10 mV before the
* triode pmos sources the load, and that moves under 2 uA from xm16 into
* xm15, more than doubling its current, so gn drops about 0.1 V and xm18
* is turned down to a quarter of its mid-rail current at ff, 1.71 V, 105 C.
* xm16 has little branch current left to take, so the pmos is hardly turned
* down when out sinks. Pmos well on its source as above.
xm15  gp  vabn gn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm16  gn  vabp gp gp  sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5

* output pair
* 36 times the bias stack copies, about 335 uA quiescent at tt. The pmos is
* wide for gain in triode with out at 1.65 V on 1.71 V, and at L = 0.6 um
* its gate sits low enough for the right cascode at ff, 105 C. The nmos is
* only as wide as the right bottom cascode allows: turned down with out at
* 1.65 V, its gate must stay above that cascode's headroom.
xm17  out gp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=0.6 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
xm18  out gn  vss vss sky130_fd_pr__nfet_01v8_lvt w=57.6 l=0.35 nf=36 ad=8.352 as=8.816 pd=68.04 ps=71.82

* cascoded miller capacitors, 1.54 pF each
* First sized at 1.3 pF, G0 near 300 uS, for the unity-gain frequency.
* Grown by a sixth for the gain-1 phase margin at 1.65 V on 1.71 V with low
* passives, where the input gm is highest and the output pmos in triode
* leaves the output stage weak: 57.3 deg there against 51.5, while the
* least unity-gain frequency, ff, 1.71 V, high passives, falls from 10.0 to
* 8.85 MHz. 27 um wide to fit the block's width, 28.2 um tall.
xcc1  dna  out sky130_fd_pr__cap_mim_m3_1 w=27.0 l=28.2
xcc2  dpa  out sky130_fd_pr__cap_mim_m3_1 w=27.0 l=28.2

.ends r2r_classab
