* input_alone.sp  feedback input capacitance of the input block alone
* ---------------------------------------------------------------------------
* The tails copy 10 uA through diodes sized as the control mirrors, the
* gates sit at vcm and the drains at the fold levels. vinn takes 1 V at
* 1 MHz; its capacitance loads the gain-2 feedback tap. The loopgain
* bench holds 55 deg at gain 2 with about 2 pF there.

.param vdd = 1.8  vcm = 0.9

vdd   vdd 0 {vdd}

* tail control
itn   vdd vctl_n 10u
xdn   vctl_n vctl_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
itp   vctl_p 0 10u
xdp   vctl_p vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

* gates at the common mode
vin   inp  0 {vcm}
vfb   vinn 0 dc {vcm} ac 1
vra   va   0 {vcm}
vrb   vb   0 {vcm}

* drains at the fold levels
vdna  dna 0 {vdd - 0.27}
vdnb  dnb 0 {vdd - 0.27}
vrna  rna 0 {vdd - 0.27}
vrnb  rnb 0 {vdd - 0.27}
vdpa  dpa 0 0.35
vdpb  dpb 0 0.35
vrpa  rpa 0 0.35
vrpb  rpb 0 0.35

xdut  vdd 0 inp vinn va vb vctl_n vctl_p dna dnb dpa dpb rna rnb rpa rpb r2r_input

.control
ac lin 1 1meg 1meg
let cin_pf = 1e12 * abs(imag(i(vfb))) / (2 * pi * 1e6)
print cin_pf
.endc

.end
