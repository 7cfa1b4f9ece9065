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

* wires between blocks (estimates)
* vinn and vsense run along the input array; the drain lines cross from
* the input array to the summing stage
cwinp   inp    vss 30f
cwvinn  vinn   vss 20f
cwvfb   vfb    vss 10f
cwsense vsense vss 20f
cwdna   dna    vss 15f
cwdnb   dnb    vss 15f
cwdpa   dpa    vss 15f
cwdpb   dpb    vss 15f
cwrna   rna    vss 15f
cwrnb   rnb    vss 15f
cwrpa   rpa    vss 15f
cwrpb   rpb    vss 15f
cwout   out    vss 40f

.ends r2r_analog
