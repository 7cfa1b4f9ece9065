* startup.sp  supply ramp to a settled output, bias and gm loop started
* ---------------------------------------------------------------------------
* vdd rises over 1 us with inp held at vcm. The operating point, taken with
* vdd at its full value, gives the tail control voltages that the ramp must
* reach: 2 mV on vctl_n or vctl_p is about 2 % of a tail's current. The
* selects follow the ramp at the gain-1 code, as the logic would.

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

* tail control of the powered circuit
op
let vctln = v(xdut.vctl_n)
let vctlp = v(xdut.vctl_p)
wrdata startop.dat vctln vctlp

save v(out) v(xdut.vctl_n) v(xdut.vctl_p)
tran 2n 15u
let vctln = v(xdut.vctl_n)
let vctlp = v(xdut.vctl_p)
wrdata startup.dat v(out) vctln vctlp
.endc

.end
