* settle.sp  0.5 V steps up and down at gain 1
* ---------------------------------------------------------------------------
* The step starts from vstart, holds 1.2 us, steps back and holds 1.2 us,
* three times the longest settling that the specification allows.
* clk stays still and rst_n low, which holds gain 1.

.include ../cells/r2r_driver.spice
.include ../cells/r2r_ctrl.spice

.param vdd = 1.8  vstart = 0.65

vdd   vdd 0 {vdd}
ibias vdd ibias 10u

* step through 1 kOhm, 1 ns edges
vsrc  src 0 pwl(0 {vstart}  0.3u {vstart}  0.301u {vstart+0.5}  1.5u {vstart+0.5}  1.501u {vstart})
rsrc  src inp 1k

* logic pins held through 50 Ohm
rclk  0 clk 50
rrst  0 rst_n 50
rg1   0 gain1 50
rg0   0 gain0 50

xdut  vdd 0 inp out ibias clk rst_n gain1 gain0 r2r_driver
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xcore.vctl_n) v(xdut.xcore.vctl_p)
tran 0.2n 2.7u
wrdata settle.dat v(out)

* gm loop excursion over both steps
meas tran vctln_pp pp v(xdut.xcore.vctl_n) from=0.2u to=2.7u
meas tran vctlp_pp pp v(xdut.xcore.vctl_p) from=0.2u to=2.7u
let vctl_n_swing_mv = 1000 * vctln_pp
let vctl_p_swing_mv = 1000 * vctlp_pp
print vctl_n_swing_mv vctl_p_swing_mv
.endc

.end
