* ---------------------------------------------------------------------------
* r2r_gmloop.spice  gm-to-R converter, comparator and tail control
* ---------------------------------------------------------------------------
* The replica's differential current G0 dV and the comparator's current
* 8 dV / (R_ref + 2/gm_f) meet at vint. Their difference is integrated on
* cint and turned into the tail current of all four input pairs. The
* integrator output vint and the V-to-I input vgate are one net at the
* level above; they are separate ports so that a bench can open the loop
* there.

.subckt r2r_gmloop vdd vss vsense va vb rna rnb rpa rpb vctl_n vctl_p vcp vcn vabn vabp ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vint vgate vfcn vfcp

* replica dV chain, centred on vc
* 2 uA through 2 x 8.75 kOhm gives dV = 35 mV. Source and sink copy the
* low-density references, so they keep their current with 0.15 V across
xq1   va    vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xr1   va    vc    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr2   vc    vb    vss sky130_fd_pr__res_high_po w=1.41 l=37
xq2   vb    vbn_dv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* centre clamps at 0.2 V and vdd - 0.2 V
* xrc lets the clamps hold vc without loading out through the sense switch;
* it shifts vc by the source-sink difference, a few mV
xrc   vsense vc   vss sky130_fd_pr__res_high_po w=1.41 l=85
xq3   vdd   vcl_lo vc    vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4   vss   vcl_hi vc    vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator chain, 4 dV about vt2
* the same 8.75 kOhm unit and the same 2 uA as the replica chain
xq5   t2p   vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xr3   t2p   c1    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr4   c1    c2    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr5   c2    c3    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr6   c3    vt2   vss sky130_fd_pr__res_high_po w=1.41 l=37
xr7   vt2   c4    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr8   c4    c5    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr9   c5    c6    vss sky130_fd_pr__res_high_po w=1.41 l=37
xr10  c6    t2m   vss sky130_fd_pr__res_high_po w=1.41 l=37
xq6   t2m   vbn_dv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* comparator pair T2 with R_ref
* 10 uA a device, gm_f R_ref near 7. T2's current also runs through the
* replica's top mirror, and less of it leaves less mirror error there. Its
* plus side folds into the right branch, so it subtracts from the replica
xq7   rnb   t2p   s2p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xq8   rna   t2m   s2m vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrref s2p   s2m   vss sky130_fd_pr__res_high_po w=1.41 l=95
xq9   s2p   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq10  s2m   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica folding branches
* cascodes and floating source as in the main summing stage, so the
* replica drains sit at the main drains' voltages; top mirror twice as
* wide because it also carries T2
xq11  rna   rtl   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xq12  rnb   rtl   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
xq13  rtl   vcp   rna vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xq14  vint  vcp   rnb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xq15  rpa   rbl   vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xq16  rpb   rbl   vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xq17  rbl   vcn   rpa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xq18  vint  vcn   rpb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xq19  rtl   vfcn  rbl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq20  rbl   vfcp  rtl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator, 2 pF to vdd
xcint vint  vdd   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* V-to-I with clamp and floor
* xq21 limits the control current to about 56 uA, twice the 29 uA that a
* lone pair takes at a rail, and xq23 adds a 1.1 uA floor (0.1x mid-rail),
* so the integrator can never park the tails off
xq21  xs    vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44.8 l=2 nf=4 ad=6.496 as=9.744 pd=46.36 ps=69.54
xr21  xs    xv    vss sky130_fd_pr__res_high_po w=1.41 l=21
xq22  vctl_n vgate xv vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xq23  vctl_n vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.88 l=2 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34

* tail control mirrors, 1:1 copies of the tail devices
xq24  vctl_n vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xq25  vctl_p vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xq26  vctl_p vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* wire loads (estimates)
cwva  va    vss 10f
cwvb  vb    vss 10f
cwint vint  vss 10f
cwcn  vctl_n vss 20f
cwcp  vctl_p vss 20f

.ends r2r_gmloop
