* offset.sp  out - inp at gain 1, one mismatch sample a run
* ---------------------------------------------------------------------------
* clk stays still and rst_n low, which holds gain 1. The figure is the mean
* of the last 200 ns of a 1 us run less the input level.

.include ../cells/r2r_driver.spice
.include ../cells/r2r_ctrl.spice

.param vdd = 1.8  vcm = 0.9

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 {vcm}
rsrc  src inp 1k

rclk  0 clk 50
rrst  0 rst_n 50
rg1   0 gain1 50
rg0   0 gain0 50

xdut  vdd 0 inp out ibias clk rst_n gain1 gain0 r2r_driver
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(out)

* out is flat from the operating point on, so the step may grow to 20 ns
tran 1n 1u 0 20n
wrdata offset.dat v(out)
.endc

.end
