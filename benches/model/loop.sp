* loop.sp  amplifier loop gain with the gm loop running or held
* ---------------------------------------------------------------------------
* Double injection at vinn as in the open-loop bench, at the gain that the
* selects give. With hold = 1 the V-to-I input and the integrator sit at
* vgate_hold, the integrator's level at the start of a step, and the p tail
* control at vctlp_hold, its level there, so the tails carry the currents
* that they had there. The p tail control must be held too: the p tail
* switch moves it as soon as vsense moves, and at DC it would give the p
* tails their end currents or beyond, while in a step it has gone a third
* of its way after 100 ns (84 of 233 mV at ff_hot from 0.65 to 1.15 V).

.param vdd = 1.8  vcm = 0.9  gain = 1  hold = 0  vgate_hold = 0.9  vctlp_hold = 1.5
.param acv = 1  aci = 0  acs = 0  input = 0
.csparam input = {input}

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 dc {vcm} ac {acs}
rsrc  src inp 1k

vsel0 sel0 0 {gain == 1 ? vdd : 0}
vsel1 sel1 0 {gain == 2 ? vdd : 0}
vsel2 sel2 0 {gain == 4 ? vdd : 0}

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vfb vint vgate r2r_analog
cload out 0 10p

* gm loop running or held
* cfreeze keeps the integrator still at AC in both cases.
rrun    vint  vgate {hold > 0.5 ? 1e12 : 1e-3}
vhold   held  0     {vgate_hold}
rheld   held  vgate {hold > 0.5 ? 1e-3 : 1e12}
rint    held  vint  {hold > 0.5 ? 1e-3 : 1e12}
cfreeze vint  0     1
vholdp  heldp 0     {vctlp_hold}
rheldp  heldp xdut.vctl_p {hold > 0.5 ? 1e-3 : 1e12}

* p tail switch held at AC ground, as in the open-loop bench: near vsense =
* vt2 its own loop through out and the p tails opens the gain-1 loop into a
* right-half-plane pole
cfreezep xdut.vctl_p vdd 1

vinj  vinn vfb dc 0 ac {acv}
iinj  0 vfb dc 0 ac {aci}

.control
set wr_singlescale
set wr_vecnames
op
print v(vgate) v(vint) v(out) v(xdut.vctl_n) v(xdut.vctl_p)
print v(xdut.dna) v(xdut.dnb) v(xdut.dpa) v(xdut.dpb) v(xdut.va) v(xdut.vb)
print v(xdut.rna) v(xdut.rnb) v(xdut.rpa) v(xdut.rpb)
* DC current through the selected feedback switch into the pairs' gates
print i(vinj)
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

* the source's path to the pairs' gates, v(inp) / v(src), when asked for
if input > 0.5
  alterparam aci = 0
  alterparam acs = 1
  reset
  ac dec 20 1 1g
  let hr = real(v(inp))
  let hi = imag(v(inp))
  wrdata input.dat hr hi
end
.endc

.end
