* gmloop_alone.sp  replica dV of the gm loop block alone
* ---------------------------------------------------------------------------
* The dV chain runs from diode references at the chain current, with the
* centre clamps off and vsense held mid-rail; every other line is held at
* its typical level. The figure is va - vb in mV.

.param vdd = 1.8  vsense = 0.9

vdd   vdd 0 {vdd}

* references: the 10 uA input diode, the pmos reference and the chain's
itb   vdd ibias 10u
xdb   ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp   vbp 0 10u
xdp   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
idvp  vbp_dv 0 1.8u
xdvp  vbp_dv vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=68.64 ps=102.96
idvn  vdd vbn_dv 1.8u
xdvn  vbn_dv vbn_dv 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

* clamps off
vcll  vcl_lo 0 0
vclh  vcl_hi 0 {vdd}

* held lines
vsen  vsense 0 {vsense}
vt2   vt2  0 {vdd / 2}
vrna  rna  0 {vdd - 0.27}
vrnb  rnb  0 {vdd - 0.27}
vrpa  rpa  0 0.36
vrpb  rpb  0 0.36
vcp   vcp  0 {vdd - 0.626}
vcn   vcn  0 0.944
vabn  vabn 0 1.288
vabp  vabp 0 {vdd - 1.117}
vfcn  vfcn 0 1.374
vfcp  vfcp 0 {vdd - 1.080}
vint  vint 0 0.9
vgate vgate 0 {vdd}
rva   va 0 1g
rvb   vb 0 1g

xdut  vdd 0 vsense va vb rna rnb rpa rpb vctl_n vctl_p vcp vcn vabn vabp ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vint vgate vfcn vfcp r2r_gmloop

.control
op
let dv_mv = 1000 * (v(va) - v(vb))
print dv_mv
.endc

.end
