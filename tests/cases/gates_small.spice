* ---------------------------------------------------------------------------
* gates_small.spice  r2r_ctrl as routed kit cells
* ---------------------------------------------------------------------------
* Written by r2r/gates.py from gates_small.v, with 7 cells.
* Fill, tap and decap cells left out: 3.

.subckt r2r_ctrl vdd vss clk rst_n gain1 gain0 sel2 sel1 sel0
x_1_ gain0 vss vss vdd vdd n__0_ sky130_fd_sc_hd__inv_1
xheld_0___DFF_PN0_ clk n__0_ rst_n vss vss vdd vdd n_held_0_ sky130_fd_sc_hd__dfrtp_1
xoutput1 n_held_0_ vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
xoutput2 gain1 vss vss vdd vdd n_stage_1_ sky130_fd_sc_hd__buf_1
xoutput3 n_stage_1_ vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
xoutput4 n_held_0_ vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
xclkload0 clk vss vss vdd vdd open_1 sky130_fd_sc_hd__buf_1
.ends r2r_ctrl

* kit cells
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Q RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
