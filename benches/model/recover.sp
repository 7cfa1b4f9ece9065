* recover.sp  gm loop recovery after a common-mode step
* ---------------------------------------------------------------------------
* The follower's output is forced from vstart to vstop with a 1 ns edge, and
* inp and vinn follow it, so the input pairs stay balanced while the gm loop
* finds the tail currents for the new common mode. vgate records its way.

.param vdd = 1.8  vstart = 0.15  vstop = 0.65

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vout  out 0 pwl(0 {vstart}  10n {vstart}  11n {vstop})
rsrc  out inp 1k

vsel  sel_s 0 {vdd}
rsel0 sel_s sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 out vfb vint vint r2r_analog

.control
set wr_singlescale
set wr_vecnames
save v(vint) v(xdut.vctl_n) v(xdut.vctl_p)
tran 1n 1010n
wrdata recover.dat v(vint) v(xdut.vctl_n) v(xdut.vctl_p)
.endc

.end
