* distortion.sp  1 Vpp tone at gain 2, harmonics of the settled output
* ---------------------------------------------------------------------------
* gain 01 is clocked in during the first 300 ns, then clk stops. The tone
* (250 kHz, 0.5 Vpp at inp about 0.425 V) runs from the start, and four
* periods after 2 us are analysed.

.include ../cells/r2r_driver.spice
.include ../cells/r2r_ctrl.spice

.param vdd = 1.8

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 sin(0.425 0.25 250k)
rsrc  src inp 1k

vclk  clk_s 0 pwl(0 0  50n 0  50.1n {vdd}  100n {vdd}  100.1n 0  150n 0  150.1n {vdd}  200n {vdd}  200.1n 0)
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0  20n 0  20.1n {vdd})
rrst  rst_s rst_n 50
rg1   0 gain1 50
vg0   g0_s 0 {vdd}
rg0   g0_s gain0 50

xdut  vdd 0 inp out ibias clk rst_n gain1 gain0 r2r_driver
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 2n 18u 0 5n
wrdata tone.dat v(out)
.endc

.end
