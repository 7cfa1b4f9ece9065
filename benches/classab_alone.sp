* classab_alone.sp  Miller capacitance of the summing stage block alone
* ---------------------------------------------------------------------------
* Fold nodes, output and bias lines are held by sources at their typical
* levels. out takes 1 V at 1 MHz, and the current that returns through the
* held fold nodes dna and dpa gives each cascoded Miller capacitance with
* its wiring. Both are printed as cc_pf.

.param vdd = 1.8

vdd   vdd 0 {vdd}

* bias lines at their typical levels
vcp   vcp  0 {vdd - 0.626}
vcn   vcn  0 0.944
vabn  vabn 0 1.405
vabp  vabp 0 {vdd - 0.963}
vfcn  vfcn 0 1.374
vfcp  vfcp 0 {vdd - 1.080}

* fold nodes and output
vdna  dna 0 {vdd - 0.27}
vdnb  dnb 0 {vdd - 0.27}
vdpa  dpa 0 0.31
vdpb  dpb 0 0.31
vout  out 0 dc 0.9 ac 1

xdut  vdd 0 dna dnb dpa dpb out vcp vcn vabn vabp vfcn vfcp r2r_classab

.control
ac lin 1 1meg 1meg
let cc_pf = 1e12 * abs(imag(i(vdna))) / (2 * pi * 1e6)
print cc_pf
let cc_pf = 1e12 * abs(imag(i(vdpa))) / (2 * pi * 1e6)
print cc_pf
.endc

.end
