* step.sp  transistor settling of a 0.5 V step at gain 1
* ---------------------------------------------------------------------------
* The settling bench's step on the same amplifier, with the selects held at
* the gain-1 code as the reset logic holds them there, and 1.2 us after each
* edge as in the settling bench, three times the specification's 400 ns.

.param vdd = 1.8  vstart = 0.65

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 pwl(0 {vstart}  20n {vstart}  21n {vstart+0.5}  1220n {vstart+0.5}  1221n {vstart})
rsrc  src inp 1k

vsel  sel_s 0 {vdd}
rsel0 sel_s sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.2n 2420n
wrdata step.dat v(out)
.endc

.end
