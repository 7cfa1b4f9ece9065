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
* diode at the cascodes' current density, 0.3 V below vdd. The mirrors
* need the 0.3 V to stay saturated at a rail's tail current, and the n
* pair keeps 0.25 V of drain-source voltage at 1.65 V of common mode
xmb3  vcp   ibias   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4  vcp   vcp   xcp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrb4  vdd   xcp   vss sky130_fd_pr__res_high_po w=0.35 l=65

* nmos cascode bias, 0.22 V above vss
* lower than the top, because at ff and 105 C the p pair sits only 0.3 V
* above 0.15 V of common mode
xmb5  vcn   vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb6  vcn   vcn   xcn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrb6  xcn   vss   vss sky130_fd_pr__res_high_po w=0.35 l=47

* class-AB bias, nmos side
* output device copy at 1/24 under a class-AB device copy, both at 10 uA
xmb7  vabn  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb8  vabn  vabn  xabn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb9  xabn  xabn  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-AB bias, pmos side
xmb10 vabp  ibias   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb11 vabp  vabp  xabp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb12 xabp  xabp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* floating source bias, nmos side
* mirror device copy at 10 uA under a floating source device copy
xmb23 vfcn  vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb24 vfcn  vfcn  xfcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb25 xfcn  xfcn  vss vss sky130_fd_pr__nfet_01v8_lvt w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98

* floating source bias, pmos side
xmb26 vfcp  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb27 vfcp  vfcp  xfcp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb28 xfcp  xfcp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.4 l=2 nf=4 ad=2.668 as=4.002 pd=19.56 ps=29.34

* comparator common mode, vdd / 2
xrb13 vdd   vt2   vss sky130_fd_pr__res_high_po w=0.35 l=108
xrb14 vt2   vss   vss sky130_fd_pr__res_high_po w=0.35 l=108

* replica centre clamps
* diodes five times the clamp devices at 5 uA, 0.2 V off each rail, so a
* clamp conducts 1 uA at its level and little 50 mV inside it
xmb15 vcl_lo vbp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb16 vcl_lo vcl_lo xlo vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrb16 xlo   vss   vss sky130_fd_pr__res_high_po w=0.35 l=43
xmb17 vcl_hi ibias   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb18 vcl_hi vcl_hi xhi vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrb18 vdd   xhi   vss sky130_fd_pr__res_high_po w=0.35 l=43

* dV chain references, 2 uA at low density
* the chain's sources and sinks copy these at 0.1 to 0.25 uA/um, deep in
* weak inversion, so they stay saturated with 0.15 V across them. The sink
* reference is fed by a copy of the chain source, so that sink and source
* carry the same current and nothing is left to shift the chain centre.
xmb19 vbp_dv ibias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmb20 vbp_dv vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmb21 vbn_dv vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmb22 vbn_dv vbn_dv vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* wire loads (estimates)
cwvcp vcp vss 20f
cwvcn vcn vss 20f
cwabn vabn vss 20f
cwabp vabp vss 20f

.ends r2r_bias
