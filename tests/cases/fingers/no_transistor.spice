* wiring only
.subckt blk a b
Cw0 a b 1e-15
.ends blk
