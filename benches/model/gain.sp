* gain.sp  settled gain, string ratio and switch resistance
* ---------------------------------------------------------------------------
* At each gain code the input is set so that out sits near vlow and then
* vhigh. vinn against out is the string ratio, and 1 uA pushed into vinn
* gives the selected switch's resistance from the change across it.

.param vdd = 1.8  vlow = 0.65  vhigh = 1.15
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}
.csparam supply = {vdd}

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 {vlow}
rsrc  src inp 1k

vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog
cload out 0 10p
iin   0 vinn 0

.options reltol=1e-6 vntol=1e-9

.control
foreach gain 1 2 4
  if $gain = 1
    alter vsel0 dc = $&supply
    alter vsel1 dc = 0
    alter vsel2 dc = 0
    set tap = v(out)
  end
  if $gain = 2
    alter vsel0 dc = 0
    alter vsel1 dc = $&supply
    set tap = v(xdut.xfb.fb_half)
  end
  if $gain = 4
    alter vsel1 dc = 0
    alter vsel2 dc = $&supply
    set tap = v(xdut.xfb.fb_quarter)
  end

  * two input levels
  let level = vlow / $gain
  alter vsrc dc = $&level
  op
  let in_low_$gain = level
  let out_low_$gain = v(out)
  let tap_low_$gain = v(vinn) / v(out)
  print in_low_$gain out_low_$gain tap_low_$gain
  let level = vhigh / $gain
  alter vsrc dc = $&level
  op
  let in_high_$gain = level
  let out_high_$gain = v(out)
  let tap_high_$gain = v(vinn) / v(out)
  print in_high_$gain out_high_$gain tap_high_$gain

  * switch resistance at the high level
  let across_$gain = v(vinn) - $tap
  print across_$gain
  alter iin dc = 1e-6
  op
  let pushed_$gain = v(vinn) - $tap
  print pushed_$gain
  alter iin dc = 0
end
.endc

.end
