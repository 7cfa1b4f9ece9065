* stages.sp  input and summing stage noise at the fold nodes
* ---------------------------------------------------------------------------
* Both stages sit at the amplifier's operating point at vcm, each alone: the
* fold nodes, tail controls and replica nodes are held at the levels that the
* whole amplifier gave them. The signal current of each stage is the sum of
* the a-minus-b fold currents of both sides: the n pair sinks its current
* from the fold and the p pair sources it, so the two sides add there.

.param vdd = 1.8  vcm = 0.9
.param dna = 1.6  dnb = 1.6  dpa = 0.3  dpb = 0.3
.param rna = 1.6  rnb = 1.6  rpa = 0.3  rpb = 0.3
.param va = 0.9  vb = 0.9  vctl_n = 0.5  vctl_p = 1.2

vdd   vdd 0 {vdd}

* input stage
vsrc  inp 0 dc {vcm} ac 1
vneg  vinn 0 {vcm}
vva   va 0 {va}
vvb   vb 0 {vb}
vcn   ctln 0 {vctl_n}
vcp   ctlp 0 {vctl_p}
xin   vdd 0 inp vinn va vb ctln ctlp ina inb ipa ipb rna rnb rpa rpb r2r_input
vina  ina 0 {dna}
vinb  inb 0 {dnb}
vipa  ipa 0 {dpa}
vipb  ipb 0 {dpb}
vrna  rna 0 {rna}
vrnb  rnb 0 {rnb}
vrpa  rpa 0 {rpa}
vrpb  rpb 0 {rpb}
hin   isum 0 poly(4) vina vinb vipa vipb 0 1 -1 1 -1

* summing stage with its bias
* The fold nodes are held only at DC, through 1 H, so that at 1 MHz the
* mirror noise takes its own way to the output as it does behind the pairs'
* drains. out is held, and the noise current into it is referred back to a
* current injected at the a node of the n side.
ibias vdd ibias 10u
xbias vdd 0 ibias vbp vcp vcn vabn vabp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vfcn vfcp r2r_bias
xsum  vdd 0 sna snb spa spb sout vcp vcn vabn vabp vfcn vfcp r2r_classab
lsna  sna hna 1
lsnb  snb hnb 1
lspa  spa hpa 1
lspb  spb hpb 1
vsna  hna 0 {dna}
vsnb  hnb 0 {dnb}
vspa  hpa 0 {dpa}
vspb  hpb 0 {dpb}
vsout sout 0 {vcm}
hout  sumout 0 vsout 1
iinj  0 sna dc 0 ac 1

.control
op
print v(isum) v(sumout)
ac lin 1 1meg 1meg
let gm_stage = mag(v(isum))
print gm_stage
noise v(isum) vsrc lin 1 1meg 1meg 1
setplot noise1
let stage_nv = 1e9 * inoise_spectrum
print stage_nv
noise v(sumout) iinj lin 1 1meg 1meg 1
let sum_current = inoise_spectrum
print sum_current
.endc

.end
