* ---------------------------------------------------------------------------
* r2r_input.spice  complementary input pairs, replicas and tails
* ---------------------------------------------------------------------------
* The replica pairs are exact copies of the main pairs and sit on the same
* tail gates, so the gm that the loop measures on them is the main stage's.

.subckt r2r_input vdd vss inp vinn va vb vctl_n vctl_p dna dnb dpa dpb rna rnb rpa rpb

* main nmos pair
* W/L 80/0.5 keeps 5 to 15 uA a device near weak inversion, so gm tracks
* the tail current almost linearly from 10 uA mid-rail to 29 uA at a rail
xmna  dna inp  tn  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmnb  dnb vinn tn  vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* main pmos pair
* wells at vdd: the body effect lifts the sources at low common mode, which
* keeps the pair saturated above the 0.22 V fold at ff, 105 C, and costs
* little mid-rail, where the sources sit near vdd anyway
xmpa  dpa inp  tp  vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmpb  dpb vinn tp  vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* replica nmos pair
xrna  rna va   trn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xrnb  rnb vb   trn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* replica pmos pair
xrpa  rpa va   trp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xrpb  rpb vb   trp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* tails
* lvt, L = 1 um for output resistance and matching to the control diodes; W
* keeps the saturation voltage near 0.15 V at the 29 uA of a lone pair
xmtn  tn  vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrtn  trn vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmtp  tp  vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrtp  trp vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* wire loads (estimates)
cwtn  tn  vss 5f
cwtp  tp  vss 5f
cwtrn trn vss 5f
cwtrp trp vss 5f

.ends r2r_input
