* ---------------------------------------------------------------------------
* r2r_input.spice  complementary input pairs, replicas and tails
* ---------------------------------------------------------------------------
* The replica is two copies of each main pair device, with two copies of
* each tail on the same vctl_n and vctl_p, so it runs at the main pairs'
* current density and the gm that the loop measures on it is the main
* stage's, times two.

.subckt r2r_input vdd vss inp vinn va vb vctl_n vctl_p dna dnb dpa dpb rna rnb rpa rpb

* main nmos pair
* W/L 160/1: 5 to 15 uA a device keeps it near weak inversion, and the
* 160 um2 halves the replica offset of 80/0.5. Longer L would put the gate
* capacitance on the top mirror's pole and cost phase margin at 1.65 V.
xmna  dna inp  tn  vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.28 ps=190.44
xmnb  dnb vinn tn  vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.28 ps=190.44

* main pmos pair
* W/L 320/2: the pmos mismatch constant is twice the nmos one, so four
* times the area gives both replica types the same offset. The p drains
* fold into the fast bottom mirror, so the size costs no phase margin.
* Wells at vdd: the body effect lifts the sources at low common mode,
* which keeps the pair saturated above the bottom fold at ff, 105 C.
xmpa  dpa inp  tp  vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=46.4 as=47.85 pd=338.6 ps=345.8
xmpb  dpb vinn tp  vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=46.4 as=47.85 pd=338.6 ps=345.8

* replica nmos pair, two copies
xrna1 rna va   trn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.28 ps=190.44
xrna2 rna va   trn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.28 ps=190.44
xrnb1 rnb vb   trn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.28 ps=190.44
xrnb2 rnb vb   trn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=169.28 ps=190.44

* replica pmos pair, two copies
xrpa1 rpa va   trp vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=46.4 as=47.85 pd=338.6 ps=345.8
xrpa2 rpa va   trp vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=46.4 as=47.85 pd=338.6 ps=345.8
xrpb1 rpb vb   trp vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=46.4 as=47.85 pd=338.6 ps=345.8
xrpb2 rpb vb   trp vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=32 ad=46.4 as=47.85 pd=338.6 ps=345.8

* tails
* lvt at W/L 64/4: the saturation voltage stays near 0.15 V at the 30 uA
* of a lone pair, and 256 um2 keeps the main-to-replica tail mismatch
* under 0.7 % of gm. The pmos tails are 128/4 because the L = 2 um p pair
* sits higher on them mid-rail at 1.71 V and -40 C. Replica tails are two
* copies of the main one.
xmtn  tn  vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
xrtn1 trn vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
xrtn2 trn vctl_n vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.22
xmtp  tp  vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xrtp1 trp vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xrtp2 trp vctl_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

.ends r2r_input
