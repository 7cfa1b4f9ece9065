* three fingers of one pmos, the middle one turned, a resistor and wiring
.subckt blk vdd vss a b g
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=2
X1 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=8 as=5 ps=12 w=10 l=2
X2 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=7 pd=16 as=11 ps=20 w=10 l=2
X3 b g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1
X4 b a vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1
X5 b g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=0 ps=0 w=10 l=2
X7 b vss b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1
X8 a b vss sky130_fd_pr__res_high_po_1p41 l=20
Cw0 a b 1.5e-15
.ends blk
