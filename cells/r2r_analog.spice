* ---------------------------------------------------------------------------
* r2r_analog.spice  amplifier, gm loop, bias and gain network
* ---------------------------------------------------------------------------
* The feedback net is split into vinn (input pairs) and vfb (switches), and
* the gm loop into vint (integrator) and vgate (V-to-I), so that benches can
* open either loop. r2r_driver joins each pair.

.subckt r2r_analog vdd vss inp out ibias sel2 sel1 sel0 vinn vfb vint vgate

xinput  vdd vss inp vinn va vb vctl_n vctl_p dna dnb dpa dpb rna rnb rpa rpb r2r_input
xclass  vdd vss dna dnb dpa dpb out vcp vcn vabn vabp vfcn vfcp r2r_classab
xgm     vdd vss vsense va vb rna rnb rpa rpb vctl_n vctl_p vcp vcn vabn vabp ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vint vgate vfcn vfcp r2r_gmloop
xbias   vdd vss ibias vbp vcp vcn vabn vabp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vfcn vfcp r2r_bias
xfb     vdd vss out vfb vsense sel2 sel1 sel0 r2r_fbnet

xwires  vss inp vinn vfb vsense out dna dnb dpa dpb rna rnb rpa rpb va vb vctl_n vctl_p
+ ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vcp vcn vabn vabp vfcn vfcp r2r_wires

.ends r2r_analog

* ---------------------------------------------------------------- wire loads
* The gm sweep bench, which wires the blocks itself, takes the same loads.

.subckt r2r_wires vss inp vinn vfb vsense out dna dnb dpa dpb rna rnb rpa rpb va vb vctl_n vctl_p
+ ibias vbp vt2 vcl_lo vcl_hi vbp_dv vbn_dv vcp vcn vabn vabp vfcn vfcp

* Loads from the floorplan (design notes, section 58): route length times
* 0.174 fF/um, the kit's figure for 0.4 um of metal3 over metal2. vinn's
* route is shared between vinn and vfb, which r2r_driver joins.
cwinp   inp    vss 16.4f  $  94 um
cwvinn  vinn   vss  6.3f  $  36 um
cwvfb   vfb    vss  6.3f  $  36 um
cwsense vsense vss 26.6f  $ 153 um
cwout   out    vss 26.2f  $ 150 um

* drain lines, from the ends of the input arrays
cwdna   dna    vss 48.2f  $ 276 um
cwdnb   dnb    vss 51.2f  $ 294 um
cwdpa   dpa    vss 29.0f  $ 166 um
cwdpb   dpb    vss 29.4f  $ 169 um
cwrna   rna    vss 36.5f  $ 210 um
cwrnb   rnb    vss 36.7f  $ 211 um
cwrpa   rpa    vss 37.3f  $ 214 um
cwrpb   rpb    vss 38.0f  $ 218 um

* replica inputs and tail controls
cwva    va     vss 14.5f  $  83 um
cwvb    vb     vss 11.7f  $  67 um
cwctln  vctl_n vss  4.2f  $  24 um
cwctlp  vctl_p vss  4.4f  $  25 um

* bias lines
cwibias ibias  vss 19.1f  $ 110 um
cwvbp   vbp    vss  9.0f  $  52 um
cwvt2   vt2    vss 30.0f  $ 172 um
cwcllo  vcl_lo vss 11.2f  $  64 um
cwclhi  vcl_hi vss 10.7f  $  61 um
cwbpdv  vbp_dv vss 30.8f  $ 177 um
cwbndv  vbn_dv vss 30.8f  $ 177 um
cwvcp   vcp    vss 49.5f  $ 284 um
cwvcn   vcn    vss 48.7f  $ 280 um
cwabn   vabn   vss 64.2f  $ 369 um
cwabp   vabp   vss 57.3f  $ 329 um
cwfcn   vfcn   vss 59.0f  $ 339 um
cwfcp   vfcp   vss 63.2f  $ 363 um

.ends r2r_wires
