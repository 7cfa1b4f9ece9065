* loopgain.sp  loop gain at gain 2 or 4 by double injection at vinn
* ---------------------------------------------------------------------------
* An AC analysis linearises about a fresh operating point, where r2r_ctrl
* still holds its reset code, so the selects are driven here at the one-hot
* code of the gain asked. inp puts out at 0.85 V. Nothing is written, and so
* no figure is printed, unless the operating point shows that gain.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  gain = 2
.param acv = 1  aci = 0
.csparam gain_asked = {gain}

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 {0.85 / gain}
rsrc  src inp 1k

vs0   s0 0 {gain == 1 ? vdd : 0}
vs1   s1 0 {gain == 2 ? vdd : 0}
vs2   s2 0 {gain == 4 ? vdd : 0}
rsel0 s0 sel0 50
rsel1 s1 sel1 50
rsel2 s2 sel2 50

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

vinj  vinn vfb dc 0 ac {acv}
iinj  0 vfb dc 0 ac {aci}

.control
set wr_singlescale
set wr_vecnames
op
let closed = v(out) / v(inp)
print closed
if abs(closed / gain_asked - 1) < 0.01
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
else
  echo "loopgain: the operating point is not at gain $&gain_asked"
end
.endc

.end
