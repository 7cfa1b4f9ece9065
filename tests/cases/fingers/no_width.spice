* a finger without its width
.subckt blk vdd a g
X0 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=2 ps=6 l=2
.ends blk
