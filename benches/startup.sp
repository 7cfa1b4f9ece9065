* startup.sp  supply ramp to a settled output, bias and gm loop started
* ---------------------------------------------------------------------------
* vdd rises over 1 us with inp held at vcm. The operating point, taken with
* vdd at its full value, gives the tail currents that the ramp must reach.
* The selects follow the ramp at the gain-1 code, as the logic would.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.9

vdd   vdd 0 dc {vdd} pwl(0 0  1u {vdd})
ibias vdd ibias 10u
vsrc  src 0 {vcm}
rsrc  src inp 1k

rsel0 vdd sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames

* tail currents of the powered circuit
op
let itn = @m.xdut.xinput.xmtn.msky130_fd_pr__nfet_01v8_lvt[id]
let itp = @m.xdut.xinput.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startop.dat itn itp

save v(out) @m.xdut.xinput.xmtn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xinput.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 15u
let itn = @m.xdut.xinput.xmtn.msky130_fd_pr__nfet_01v8_lvt[id]
let itp = @m.xdut.xinput.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup.dat v(out) itn itp
.endc

.end
