* ---------------------------------------------------------------------------
* r2r_fbnet.spice  gain strings and switches, written by r2r_fbnet.py
* ---------------------------------------------------------------------------

.subckt r2r_fbnet vdd vss out vinn vsense sel2 sel1 sel0

* ------------------------------------------------------------ select drivers

* sel*_bar drives the PMOS gates, sel*_buf the NMOS gates
* 0.65/1.3 um settles a 0.2 pF gate load in under 1 ns at ss. sel0_bar
* drives about 1 pF of gain 1 switch, so its inverter is six times wider.
xinv_sel0_n  sel0_bar       sel0      vss            vss  sky130_fd_pr__nfet_01v8      w=4    l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58  ps=9.16
xinv_sel0_p  sel0_bar       sel0      vdd            vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15 nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74
xbuf_sel0_n  sel0_buf       sel0_bar  vss            vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xbuf_sel0_p  sel0_buf       sel0_bar  vdd            vdd  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18

xinv_sel1_n  sel1_bar       sel1      vss            vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xinv_sel1_p  sel1_bar       sel1      vdd            vdd  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18
xbuf_sel1_n  sel1_buf       sel1_bar  vss            vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xbuf_sel1_p  sel1_buf       sel1_bar  vdd            vdd  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18

xinv_sel2_n  sel2_bar       sel2      vss            vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xinv_sel2_p  sel2_bar       sel2      vdd            vdd  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18
xbuf_sel2_n  sel2_buf       sel2_bar  vss            vss  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xbuf_sel2_p  sel2_buf       sel2_bar  vdd            vdd  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15 nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18

* ----------------------------------------------------------- feedback string

* Each 5 kOhm unit is two 2.5 kOhm segments for common-centroid placement.
* w 2.85 um keeps the quarter-tap mismatch near 0.16 % sigma, half that of
* 1.41 um, at a quarter of the area and capacitance of 5.73 um.
xrfb1        fb_1           fb_foot        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrfb2        fb_quarter     fb_1           vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrfb3        fb_3           fb_quarter     vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrfb4        fb_half        fb_3           vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrfb5        fb_5           fb_half        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrfb6        fb_6           fb_5           vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrfb7        fb_7           fb_6           vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrfb8        out            fb_7           vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7

* --------------------------------------------------------- feedback switches

* gain 1
* LVT on both sides because standard-Vt devices leave a mid-rail gap at
* ss 1.71 V -40 C (2.4 kOhm even at 40/80 um). Under 400 Ohm at every corner.
* The PMOS side is a T with its middle shunted to vss at gains 2 and 4,
* because a lone LVT PMOS with its gate 0.21 V above out at 1.5 V leaks
* about 90 nA into vinn at ff, 1.71 V, 105 C. The T leaves under 10 pA, and
* 168 + 120 um in series keep the time constant from out to vinn.
xfb1_n       vinn           sel0_buf  out            vss  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.15 nf=7  ad=2.32   as=2.32   pd=18.32 ps=18.32
xfb1_p       fb1_mid        sel0_bar  out            vdd  sky130_fd_pr__pfet_01v8_lvt  w=168  l=0.35 nf=56 ad=24.36  as=25.23  pd=184.2 ps=190.8
xfb1_pi      vinn           sel0_bar  fb1_mid        vdd  sky130_fd_pr__pfet_01v8_lvt  w=120  l=0.35 nf=40 ad=17.4   as=18.27  pd=131.6 ps=138.2
xfb1_sh      fb1_mid        sel0_bar  vss            vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58

* gain 2
* LVT because the tap reaches 0.83 V, PMOS at half the gain 1 width
xfb2_n       vinn           sel1_buf  fb_half        vss  sky130_fd_pr__nfet_01v8_lvt  w=12   l=0.15 nf=6  ad=1.74   as=2.32   pd=13.74 ps=18.32
xfb2_p       vinn           sel1_bar  fb_half        vdd  sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35 nf=8  ad=3.48   as=4.35   pd=26.32 ps=32.9

* gain 4
* the tap stays below 0.42 V, so the NMOS carries the current
xfb4_n       vinn           sel2_buf  fb_quarter     vss  sky130_fd_pr__nfet_01v8      w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
xfb4_p       vinn           sel2_bar  fb_quarter     vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58

* -------------------------------------------------------------- sense string

* same unit, taps 4 and 8 units up
xrsn1        sense_1        sense_foot     vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn2        sense_2        sense_1        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn3        sense_3        sense_2        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn4        sense_4        sense_3        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn5        sense_5        sense_4        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn6        sense_6        sense_5        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn7        sense_7        sense_6        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn8        sense_quarter  sense_7        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn9        sense_9        sense_quarter  vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn10       sense_10       sense_9        vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn11       sense_11       sense_10       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn12       sense_12       sense_11       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn13       sense_13       sense_12       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn14       sense_14       sense_13       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn15       sense_15       sense_14       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn16       sense_half     sense_15       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn17       sense_17       sense_half     vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn18       sense_18       sense_17       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn19       sense_19       sense_18       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn20       sense_20       sense_19       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn21       sense_21       sense_20       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn22       sense_22       sense_21       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn23       sense_23       sense_22       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn24       sense_24       sense_23       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn25       sense_25       sense_24       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn26       sense_26       sense_25       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn27       sense_27       sense_26       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn28       sense_28       sense_27       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn29       sense_29       sense_28       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn30       sense_30       sense_29       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn31       sense_31       sense_30       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7
xrsn32       out            sense_31       vss  sky130_fd_pr__res_high_po  w=2.85  l=20.7

* ------------------------------------------------------------ sense switches

* gain 1, LVT for the mid-rail gap, 2.2 kOhm worst
xsn1_n       vsense         sel0_buf  out            vss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xsn1_p       vsense         sel0_bar  out            vdd  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.35 nf=4  ad=1.74   as=2.61   pd=13.16 ps=19.74

* gain 2, LVT, 1.4 kOhm worst
xsn2_n       vsense         sel1_buf  sense_half     vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
xsn2_p       vsense         sel1_bar  sense_half     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35 nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74

* gain 4, 1.5 kOhm worst
xsn4_n       vsense         sel2_buf  sense_quarter  vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xsn4_p       vsense         sel2_bar  sense_quarter  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58

* --------------------------------------------------------------- string feet

* foot = sel1 | sel2, a NAND of the inverted selects
* Both strings hang off out only at gains 2 and 4, and at gain 1 they would
* draw up to 100 uA from out for nothing. The foot closes with the first
* edge of a change away from gain 1, while the gain 1 switch still holds.
xfoot_n1     foot           sel1_bar  foot_x         vss  sky130_fd_pr__nfet_01v8      w=2.6  l=0.15 nf=1  ad=0.754  as=0.754  pd=5.78  ps=5.78
xfoot_n2     foot_x         sel2_bar  vss            vss  sky130_fd_pr__nfet_01v8      w=2.6  l=0.15 nf=1  ad=0.754  as=0.754  pd=5.78  ps=5.78
xfoot_p1     foot           sel1_bar  vdd            vdd  sky130_fd_pr__pfet_01v8      w=2.6  l=0.15 nf=1  ad=0.754  as=0.754  pd=5.78  ps=5.78
xfoot_p2     foot           sel2_bar  vdd            vdd  sky130_fd_pr__pfet_01v8      w=2.6  l=0.15 nf=1  ad=0.754  as=0.754  pd=5.78  ps=5.78

* about 5 Ohm at ss, 1.71 V, -40 C: the foot adds to the quarter tap, so
* it costs 3 Rf / R_string of gain at gain 4, under 0.1 %
xfb_foot     fb_foot        foot      vss            vss  sky130_fd_pr__nfet_01v8      w=100  l=0.15 nf=10 ad=14.5   as=17.4   pd=102.9 ps=123.5

* the sense tap only sets the replica centre, 50 Ohm is ample
xsn_foot     sense_foot     foot      vss            vss  sky130_fd_pr__nfet_01v8      w=10   l=0.15 nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16

.ends r2r_fbnet
