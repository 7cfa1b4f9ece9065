* fbnet_alone.sp  gain-1 switch resistance of the gain network alone
* ---------------------------------------------------------------------------
* The selects are driven through 1 kOhm at the code of gain, here gain 1,
* so both string feet are open. out is swept over the gain-1 output range
* while 10 uA is drawn out of vinn, and the figure is the largest resistance
* from out to vinn in Ohm.

.param vdd = 1.8  gain = 1

vdd   vdd 0 {vdd}

* gain codes: sel0 for gain 1, sel1 for gain 2, sel2 for gain 4
vsel0 code0 0 {gain == 1 ? vdd : 0}
vsel1 code1 0 {gain == 2 ? vdd : 0}
vsel2 code2 0 {gain == 4 ? vdd : 0}
rsel0 code0 sel0 1k
rsel1 code1 sel1 1k
rsel2 code2 sel2 1k

vout  out 0 0.9
itest vinn 0 10u

xdut  vdd 0 out vinn vsense sel2 sel1 sel0 r2r_fbnet

.control
dc vout 0.15 1.65 0.01
let fb1 = (v(out) - v(vinn)) / 10u
let fb1_ohm = vecmax(fb1)
print fb1_ohm
.endc

.end
