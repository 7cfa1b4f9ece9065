* bias_alone.sp  vt2 of the bias block under its comparator chain
* ---------------------------------------------------------------------------
* 10 uA flows into ibias. vbp_dv and vbn_dv drive a copy of the gm loop's
* comparator chain (xq5, xr3 to xr10, xq6) whose centre is vt2, so the
* divider carries the difference of the chain's source and sink currents
* as it does in the driver. The figure is vt2 - vdd / 2 in mV.

.param vdd = 1.8

vdd   vdd 0 {vdd}
itb   vdd ibias 10u

xdut  vdd 0 ibias vbp vcp vcn vabn vabp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vfcn vfcp r2r_bias

* comparator chain about vt2
xq5   t2p   vbp_dv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=68.64 ps=102.96
xr3   t2p   c1    0 sky130_fd_pr__res_high_po w=1.41 l=37
xr4   c1    c2    0 sky130_fd_pr__res_high_po w=1.41 l=37
xr5   c2    c3    0 sky130_fd_pr__res_high_po w=1.41 l=37
xr6   c3    vt2   0 sky130_fd_pr__res_high_po w=1.41 l=37
xr7   vt2   c4    0 sky130_fd_pr__res_high_po w=1.41 l=37
xr8   c4    c5    0 sky130_fd_pr__res_high_po w=1.41 l=37
xr9   c5    c6    0 sky130_fd_pr__res_high_po w=1.41 l=37
xr10  c6    t2m   0 sky130_fd_pr__res_high_po w=1.41 l=37
xq6   t2m   vbn_dv 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

.control
op
let vt2_err_mv = 1000 * (v(vt2) - v(vdd) / 2)
print vt2_err_mv
.endc

.end
