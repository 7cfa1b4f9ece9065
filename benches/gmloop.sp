* gmloop.sp  gm loop gain by double injection at the integrator
* ---------------------------------------------------------------------------
* The break sits between the integrator output (vint) and the V-to-I input
* (vgate), with the amplifier closed at gain 1 about vcm. The operating point
* also gives the comparator's degeneration gm_f R_ref, from the share of its
* input that appears across R_ref, (s2p - s2m) / (t2p - t2m) = R_ref /
* (R_ref + 2/gm_f). Only nets labelled in the drawn block are probed.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.9
.param acv = 1  aci = 0

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 {vcm}
rsrc  src inp 1k

vsel  sel_s 0 {vdd}
rsel0 sel_s sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vgate r2r_analog
cload out 0 10p

vinj  vgate vint dc 0 ac {acv}
iinj  0 vint dc 0 ac {aci}

.control
set wr_singlescale
set wr_vecnames

* comparator T2 at the operating point
op
let share = (v(xdut.xgm.s2p) - v(xdut.xgm.s2m)) / (v(xdut.xgm.t2p) - v(xdut.xgm.t2m))
let gmf_rref = 2 * share / (1 - share)
print gmf_rref

ac dec 20 1 1g
let vxr = real(v(vgate))
let vxi = imag(v(vgate))
let vyr = real(v(vint))
let vyi = imag(v(vint))
wrdata vinj.dat vxr vxi vyr vyi

alterparam acv = 0
alterparam aci = 1
reset
ac dec 20 1 1g
let ix = -i(vinj)
let iy = 1 - ix
let ixr = real(ix)
let ixi = imag(ix)
let iyr = real(iy)
let iyi = imag(iy)
wrdata iinj.dat ixr ixi iyr iyi
.endc

.end
