* ---------------------------------------------------------------------------
* r2r_bias.spice  reference mirrors and fixed bias voltages
* ---------------------------------------------------------------------------
* Every fixed current of the driver copies the 10 uA at ibias: the ibias
* diode (nmos, W/L = 2) or vbp (pmos, W/L = 4) at 10 uA.

.subckt r2r_bias vdd vss ibias vbp vcp vcn vabn vabp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vfcn vfcp

* input diode and pmos reference
xmb0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1  vbp   ibias   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pmos cascode bias
* One low-W/L diode: the top mirrors are left its overdrive less the
* cascodes' weak-inversion overdrive, about 0.2 V. That tracks the mirrors'
* saturation voltage over process and temperature and does not move with
* the resistor corner; a diode over a resistor put the window between the
* left cascode at 0.15 V and the mirrors at 1.65 V out of reach at ff, 1.71 V.
xmb3  vcp   ibias   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4  vcp   vcp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58

* nmos cascode bias
* the same kind of diode puts the bottom fold near 0.35 V, the headroom of
* the strong-inversion bottom mirror. The p pair keeps 0.25 V above it at
* 0.15 V, ff, 105 C.
xmb5  vcn   vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb6  vcn   vcn   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low-density feeds for the gate-bias stacks
* Two stacked gate voltages leave about 0.15 V at 1.71 V and -40 C, so the
* current feeding each stack comes from wide devices whose saturation
* voltage is near 0.06 V (nmos) and 0.1 V (pmos).
xmb29 vbp_lo ibias  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb30 vbp_lo vbp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
xmb31 vbn_lo vbp    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb32 vbn_lo vbn_lo vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* class-AB bias, nmos side
* 7.5 uA through five copies of xm15 and one xm18 finger, so that xm15
* sits at a fifth of the feed and the quiescent current is 36 times it
xmb7  vabn  vbp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmb8  vabn  vabn  xabn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb8b vabn  vabn  xabn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb8c vabn  vabn  xabn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb8d vabn  vabn  xabn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb8e vabn  vabn  xabn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb9  xabn  xabn  vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* class-AB bias, pmos side
* 7.5 uA through an xm16 copy of 104 of its 192 um and one xm17 finger.
* The class-AB copy's well on its source, as in xm16, keeps its body
* effect out of the stack.
xmb10 vabp  vbn_lo vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xmb11 vabp  vabp  xabp xabp sky130_fd_pr__pfet_01v8_lvt w=104 l=0.5 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
xmb12 xabp  xabp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating source bias, nmos side
* mirror device copy at 10 uA under a floating source device copy
xmb23 vfcn  vbp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmb24 vfcn  vfcn  xfcn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb25 xfcn  xfcn  vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=2 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* floating source bias, pmos side
xmb26 vfcp  vbn_lo vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmb27 vfcp  vfcp  xfcp xfcp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmb28 xfcp  xfcp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* comparator common mode and p tail switch level, vdd / 2
xrb13 vdd   vt2   vss sky130_fd_pr__res_high_po w=0.35 l=108
xrb14 vt2   vss   vss sky130_fd_pr__res_high_po w=0.35 l=108

* replica centre clamps
* Each clamp reaches its diode's current density at its level: about
* 0.4 uA at 5 uA through xrb16 above vss, and about 5 uA at vdd less 5 uA
* through xrb18. The upper diode's well rides on its source, as xq4's
* rides on vc.
xmb15 vcl_lo vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb16 vcl_lo vcl_lo xlo vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrb16 xlo   vss   vss sky130_fd_pr__res_high_po w=0.35 l=10
xmb17 vcl_hi ibias   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb18 vcl_hi vcl_hi xhi xhi sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrb18 vdd   xhi   vss sky130_fd_pr__res_high_po w=0.35 l=68

* dV chain references, 2 uA at low density
* The chain's sources and sinks copy these deep in weak inversion, so they
* stay saturated with 0.1 V across them, and at L = 8 um their current
* moves little with drain voltage. The sink reference is fed by a copy of
* the chain source, so that sink and source carry the same current and
* nothing is left to shift the chain centre.
xmb19 vbp_dv ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmb20 vbp_dv vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=68.64 ps=102.96
xmb21 vbn_dv vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=68.64 ps=102.96
xmb22 vbn_dv vbn_dv vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

.ends r2r_bias
