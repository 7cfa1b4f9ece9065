* function.sp  whole driver with its logic, gain codes and inputs stepped
* ---------------------------------------------------------------------------
* Gain 1 takes 0.15, 0.9 and 1.65 V, gain 2 takes 0.1 and 0.75 V and gain 4
* takes 0.05 and 0.375 V. Each level at gain 1 holds 1 us and each at gains
* 2 and 4 holds 1.6 us, since their steps cross both pairs' hand-over and
* the gm loop takes about 1.2 us to recover; every level is read over its
* last 200 ns.

.include ../cells/r2r_driver.spice

* gain logic as routed kit cells
.include ../build/gates/r2r_ctrl.spice

.param vdd = 1.8

* supplies and bias
vdd   vdd 0 {vdd}
ibias vdd ibias 10u

* input through 1 kOhm, 1 ns edges
vsrc  src 0 pwl(0 0.15  1.2u 0.15  1.201u 0.9  2.2u 0.9  2.201u 1.65
+               3.2u 1.65  3.201u 0.1  4.8u 0.1  4.801u 0.75  6.4u 0.75
+               6.401u 0.05  8.0u 0.05  8.001u 0.375  9.6u 0.375)
rsrc  src inp 1k

* clk at 10 MHz, reset and gain code, 50 Ohm and 100 ps edges
vclk  clk_s 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk  clk_s clk 50
vrst  rst_s 0 pwl(0 0  150n 0  150.1n {vdd})
rrst  rst_s rst_n 50
vg1   g1_s 0 pwl(0 0  6.37u 0  6.3701u {vdd})
rg1   g1_s gain1 50
vg0   g0_s 0 pwl(0 0  3.17u 0  3.1701u {vdd}  6.37u {vdd}  6.3701u 0)
rg0   g0_s gain0 50

xdut  vdd 0 inp out ibias clk rst_n gain1 gain0 r2r_driver
cload out 0 10p

.control
save v(out)

* The internal step is capped at 4 ns rather than the 0.5 ns print step,
* which gave the same levels to 1 uV in under half the time points.
tran 0.5n 9.6u 0 4n
meas tran lvl1 avg v(out) from=1.0u to=1.2u
meas tran lvl2 avg v(out) from=2.0u to=2.2u
meas tran lvl3 avg v(out) from=3.0u to=3.2u
meas tran lvl4 avg v(out) from=4.6u to=4.8u
meas tran lvl5 avg v(out) from=6.2u to=6.4u
meas tran lvl6 avg v(out) from=7.8u to=8.0u
meas tran lvl7 avg v(out) from=9.4u to=9.6u
meas tran pp1 pp v(out) from=1.0u to=1.2u
meas tran pp2 pp v(out) from=2.0u to=2.2u
meas tran pp3 pp v(out) from=3.0u to=3.2u
meas tran pp4 pp v(out) from=4.6u to=4.8u
meas tran pp5 pp v(out) from=6.2u to=6.4u
meas tran pp6 pp v(out) from=7.8u to=8.0u
meas tran pp7 pp v(out) from=9.4u to=9.6u

* settled errors against gain x input
let errs = 1000 * abs(vector(7))
let errs[0] = 1000 * abs(lvl1 - 0.15)
let errs[1] = 1000 * abs(lvl2 - 0.9)
let errs[2] = 1000 * abs(lvl3 - 1.65)
let errs[3] = 1000 * abs(lvl4 - 0.2)
let errs[4] = 1000 * abs(lvl5 - 1.5)
let errs[5] = 1000 * abs(lvl6 - 0.2)
let errs[6] = 1000 * abs(lvl7 - 1.5)
let ripple = 1000 * vector(7)
let ripple[0] = 1000 * pp1
let ripple[1] = 1000 * pp2
let ripple[2] = 1000 * pp3
let ripple[3] = 1000 * pp4
let ripple[4] = 1000 * pp5
let ripple[5] = 1000 * pp6
let ripple[6] = 1000 * pp7
print errs ripple

* a level that is still moving is no settled error
let worst = vecmax(errs)
let moving = vecmax(ripple)
if moving < 0.25
  echo "err_mv = $&worst"
else
  echo "function: an output level moved by $&moving mV in its window"
end
.endc

.end
