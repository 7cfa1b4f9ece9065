* ---------------------------------------------------------------------------
* r2r_gmloop.spice  gm-to-R converter, comparator and tail control
* ---------------------------------------------------------------------------
* The replica's differential current 2 G0 dV and the comparator's current
* 16 dV / (R_ref + 2/gm_f), with R_ref and gm_f those of one half of T2,
* meet at vint. Their difference is integrated on cint and turned into the
* tail current of all the input pairs. The integrator output vint and the
* V-to-I input vgate are one net at the level above; they are separate
* ports so that a bench can open the loop there.

.subckt r2r_gmloop vdd vss vsense va vb rna rnb rpa rpb vctl_n vctl_p vcp vcn vabn vabp ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vint vgate vfcn vfcp

* replica dV chain, centred on vc
* About 1.8 uA through 2 x 8.75 kOhm gives dV of 30 to 34 mV over the
* corners. Source and sink are L = 8 um copies of the low-density
* references: at L = 2 um their drain-voltage drift over the common mode
* moved dV by 2.5 % at ss, -40 C.
xq1   va    vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=68.64 ps=102.96
xr1   va    vc    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr2   vc    vb    vss sky130_fd_pr__res_high_po w=1.41 l=37
xq2   vb    vbn_dv vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

* centre clamps near vss + 0.05 V and vdd - 0.3 V
* The upper clamp keeps the chain source saturated at 1.65 V on 1.71 V. It
* acts only where the p pairs are switched off, so the replica centre may
* part from the main common mode there. The lower one sits below the
* range, since the n pairs fade in with their tails in triode and any
* centre shift there moves gm. xrc also shifts vc by the source-sink
* difference, so it is no larger than the upper clamp needs. xq4's well
* rides on vc, which leaves its bias diode's feed room at -40 C.
xrc   vsense vc   vss sky130_fd_pr__res_high_po w=1.41 l=43
xq3   vdd   vcl_lo vc    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq4   vss   vcl_hi vc    vc  sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* comparator chain, 4 dV about vt2
* the same 8.75 kOhm unit and the same 2 uA as the replica chain
xq5   t2p   vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=68.64 ps=102.96
xr3   t2p   c1    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr4   c1    c2    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr5   c2    c3    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr6   c3    vt2   vss sky130_fd_pr__res_high_po w=1.41 l=37
xr7   vt2   c4    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr8   c4    c5    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr9   c5    c6    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr10  c6    t2m   vss sky130_fd_pr__res_high_po w=1.41 l=37
xq6   t2m   vbn_dv vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

* comparator pair T2 with R_ref, two halves
* Each half is the former single T2 at 10 uA a device, so the two match
* the two-copy replica's current. T2's current also runs through the
* replica's top mirror. Its plus side folds into the right branch, so it
* subtracts from the replica.
xq7a   rnb   t2p   s2p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xq7b   rnb   t2p   s2p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xq8a   rna   t2m   s2m vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xq8b   rna   t2m   s2m vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrrefa s2p   s2m   vss sky130_fd_pr__res_high_po w=1.41 l=68
xrrefb s2p   s2m   vss sky130_fd_pr__res_high_po w=1.41 l=68
xq9a   s2p   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq9b   s2p   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq10a  s2m   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq10b  s2m   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica folding branches
* Cascodes and floating source are two copies of the main summing stage's
* at twice its current, so the replica drains sit at the main drains'
* voltages. The floating source must exceed the replica's differential
* current, 2 G0 dV, which flows through one right-hand cascode whenever
* only one pair type conducts. The mirrors carry that, T2 and the replica
* tails; their long L is for matching, which their drain voltage does not
* need.
xq11  rna   rtl   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=3 nf=64 ad=74.24 as=76.56 pd=530.6 ps=547.1
xq12  rnb   rtl   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=3 nf=64 ad=74.24 as=76.56 pd=530.6 ps=547.1
xq13  rtl   vcp   rna vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
xq14  vint  vcp   rnb vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
xq15  rpa   rbl   vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xq16  rpb   rbl   vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xq17  rbl   vcn   rpa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xq18  vint  vcn   rpb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xq19a  rtl   vfcn  rbl vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.5 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
xq19b  rtl   vfcn  rbl vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.5 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
xq20a  rbl   vfcp  rtl rtl sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.5 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
xq20b  rbl   vfcp  rtl rtl sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.5 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56

* integrator, 7 pF to vdd
* puts the gm loop's crossover near 1.4 MHz mid-rail, where its margin
* is smallest
xcint vint  vdd   sky130_fd_pr__cap_mim_m3_1 w=59 l=59

* V-to-I, a steering pair with a fixed tail and a floor
* The tail xq21 sets the largest control current, about 45 uA: twice the
* 22 uA that a lone pair takes at a rail, so the integrator reaches every
* corner's need but never more. xq22a steers its share into the tail
* mirror, degenerated by xr21 for a gain near 1/(6 kOhm) that keeps the
* gm loop's crossover where cint puts it. xq22b takes the rest to vss.
* Every device here stays saturated over the common-mode range; the former
* limiter, a pmos in series, sat in triode whenever it did not limit.
xq30  vbpv  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq31  vbpv  vbpv  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
xq21  xs    vbpv  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=2 nf=32 ad=41.76 as=43.07 pd=306.56 ps=315.78
xr21  xs    xsa   vss sky130_fd_pr__res_high_po w=1.41 l=26
xq22a vctl_n vgate xsa xs sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=6.525 pd=42.32 ps=47.61
xq22b vss   vrv   xs  xs  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=12.325 pd=84.64 ps=89.93

* steering reference, 0.2 V below vdd
* xq33 copies xq22b at its density, so the tail node xs sits near vdd
* less the 0.2 V across xr22 at every corner. That is the tail's headroom,
* and it puts vint, the integrator output at xq22a's gate, near vdd less
* one source-gate voltage, as high as ss, 1.71 V, -40 C allows: at 0.7 V
* the replica's right cascodes shifted the gm loop's balance enough to add
* 3.3 % to the gm variation at ff, 1.89 V, 105 C.
xr22  vdd   vsh   vss sky130_fd_pr__res_high_po w=1.41 l=85
xq33  vrv   vrv   vsh vsh sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.22 pd=34.32 ps=38.61
xq32  vrv   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floor of 1.1 uA, 0.1x mid-rail, so the integrator can never park the
* tails off
xq23  vctl_n vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.88 l=2 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34

* tail control mirrors, 1:1 copies of the tail devices
* The pmos tails are twice as wide as the nmos ones: the p pair at L = 2 um
* left them 0.14 V mid-rail at 1.71 V and -40 C.
xq24  vctl_n vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
xq25  split  vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
xq26  vctl_p vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

* p tail switch at vdd / 2
* xq25's copy goes to the pmos mirror while vsense is below vt2 and to vdd
* above it, so every p pair, main and replica, is off above about 1 V and
* only n pairs conduct wherever the clamped replica centre parts from the
* main common mode. The pair runs in weak inversion, so the hand-over takes
* about 0.25 V; at ss, 1.71 V, -40 C it ends before the p tails leave
* saturation and starts where the n tails are already saturated.
xq27  vctl_p vt2   split vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
xq28  vdd    vsense split vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9

* p mirror keeper
* 1/64 of the control current keeps the pmos mirror biased while the
* switch is off, so vctl_p cannot drift to vdd. It leaves the p pairs
* about 1.5 % of the n tail current.
xq29  vctl_p vctl_n vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends r2r_gmloop
