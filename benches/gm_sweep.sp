* gm_sweep.sp  input gm over 31 common modes, gm loop active
* ---------------------------------------------------------------------------
* The blocks are wired here as in r2r_analog, with a 0 V source in each main
* drain line. vinn follows vfb at DC through lbrk and takes the differential
* half of the test signal through cbrk, so the common mode and with it the
* gm loop stay still at the test frequency. The summing stage sets the drain
* voltages at DC and its fold nodes are held at AC ground.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.15  gain = 1
.csparam top = {gain == 1 ? 1.65 : 1.5 / gain}

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 dc {vcm} ac 0.5
rsrc  src inp 1k

vs0   s0 0 {gain == 1 ? vdd : 0}
vs1   s1 0 {gain == 2 ? vdd : 0}
vs2   s2 0 {gain == 4 ? vdd : 0}
rsel0 s0 sel0 50
rsel1 s1 sel1 50
rsel2 s2 sel2 50

xinput  vdd 0 inp vinn va vb vctl_n vctl_p dna dnb dpa dpb rna rnb rpa rpb r2r_input
vdna    dna dna_c 0
vdnb    dnb dnb_c 0
vdpa    dpa_c dpa 0
vdpb    dpb_c dpb 0
xclass  vdd 0 dna_c dnb_c dpa_c dpb_c out vcp vcn vabn vabp vfcn vfcp r2r_classab
xgm     vdd 0 vsense va vb rna rnb rpa rpb vctl_n vctl_p vcp vcn vabn vabp ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vint vint vfcn vfcp r2r_gmloop
xbias   vdd 0 ibias vbp vcp vcn vabn vabp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vfcn vfcp r2r_bias
xfb     vdd 0 out vfb vsense sel2 sel1 sel0 r2r_fbnet

* wire loads of r2r_analog
xwires  0 inp vinn vfb vsense out dna dnb dpa dpb rna rnb rpa rpb va vb vctl_n vctl_p
+ ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vcp vcn vabn vabp vfcn vfcp r2r_wires
cload   out    0 10p

* DC feedback, AC break
lbrk  vfb vinn 1g
cbrk  vinn vneg 1
vneg  vneg 0 dc 0 ac -0.5

* folds at AC ground, so each pair's drain current is its short-circuit
* output at the summing stage's own DC levels
cfdna dna_c 0 1
cfdnb dnb_c 0 1
cfdpa dpa_c 0 1
cfdpb dpb_c 0 1

* Each common mode solves its operating point afresh. The direct Newton
* attempt from zero failed at all 31 in a run at ss_rclow_hot on the
* extracted core, so it is skipped: the same figure in 9 % less time.
.option noopiter

.control
let points = 31
let cms = vector(points)
let gms = vector(points)
let k = 0
while k < points
  let level = 0.15 + (top - 0.15) * k / (points - 1)
  alter vsrc dc = $&level
  ac lin 1 1k 1k
  let cms[k] = level
  let gms[k] = real((i(vdnb) - i(vdna) + i(vdpa) - i(vdpb)) / (v(inp) - v(vinn)))
  let k = k + 1
end

* one row a common mode
set wr_singlescale
set wr_vecnames
setplot new
let cm = cms
let gm = gms
setscale cm
wrdata gm.dat gm
let gm_us = 1e6 * gm
print gm_us
.endc

.end
