* power.sp  supply power at gain 1, bias current included
* ---------------------------------------------------------------------------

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
save v(vdd) i(vdd)
tran 1n 2u
let drawn = -v(vdd) * i(vdd)
meas tran supply avg drawn from=1u to=2u
meas tran supply_pp pp drawn from=1u to=2u
let total_mw = 1000 * supply
let ripple_uw = 1e6 * supply_pp
if ripple_uw < 2
  print total_mw
else
  echo "power: supply power still moves by $&ripple_uw uW"
end
.endc

.end
