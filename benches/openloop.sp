* openloop.sp  gain-1 loop gain by double injection at vinn
* ---------------------------------------------------------------------------
* The AC analyses see the logic as static levels, so the selects are driven
* here at the gain-1 code. The break sits between the feedback switch (vfb)
* and the input pairs (vinn), so string, switch and gate load stay in the loop.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.9
.param acv = 1  aci = 0

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 {vcm}
rsrc  src inp 1k

* gain-1 select code through 50 Ohm
vsel  sel_s 0 {vdd}
rsel0 sel_s sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vfb vint vint r2r_analog
cload out 0 10p

* gm loop held at AC ground
* With vinn open, the path out - vsense - gm loop - tails - offset - out is a
* loop of its own, and in the crossover region its gain exceeds one, so the
* opened system has a right-half-plane pole and one 0 dB crossing no longer
* tells the margin. cfreeze holds the integrator output still at AC and
* leaves its operating point alone; the gm loop's own margin is the gmloop
* bench's figure.
cfreeze vint 0 1

* p tail switch held at AC ground
* Near vsense = vt2 the p tail switch closes a second such loop, out -
* vsense - switch - p tails - out, whose gain with vinn open reaches about
* 12 at tt and 0.9 V. The opened system then has a right-half-plane pole
* near 3 kHz and the loop gain starts at -180 deg. cfreezep holds the p
* tail control still at AC, as cfreeze does the integrator.
cfreezep xdut.vctl_p vdd 1

* injection at the break
vinj  vinn vfb dc 0 ac {acv}
iinj  0 vfb dc 0 ac {aci}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let vxr = real(v(vinn))
let vxi = imag(v(vinn))
let vyr = real(v(vfb))
let vyi = imag(v(vfb))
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
