* switch_leak.sp  current of the open gain-1 feedback switch at gains 2 and 4
* ---------------------------------------------------------------------------
* The amplifier holds out at 0.2 and 1.5 V, the ends of the output range at
* gains 2 and 4. Any current through the open gain-1 switch enters vinn and
* leaves through the closed switch into its tap, which moves out by gain x
* current x tap resistance. leak_na is the largest magnitude of the
* switch's current into vinn over the four cases. The figure is read from
* device probes, so the bench runs on the schematic netlists.

.include ../cells/r2r_driver.spice

.param vdd = 1.8
.csparam supply = {vdd}

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 0.375
rsrc  src inp 1k

vs1   s1 0 0
vs2   s2 0 {vdd}
rsel0 0 sel0 50
rsel1 s1 sel1 50
rsel2 s2 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog
cload out 0 10p

.control
set nl = msky130_fd_pr__nfet_01v8_lvt
set pl = msky130_fd_pr__pfet_01v8_lvt
let worst = 0

foreach gain 4 2
  if $gain = 4
    alter vs1 dc = 0
    alter vs2 dc = $&supply
  else
    alter vs1 dc = $&supply
    alter vs2 dc = 0
  end

  * inputs for out at 0.2 and 1.5 V
  foreach out 0.2 1.5
    let level = $out / $gain
    alter vsrc dc = $&level
    op
    let leak_na = 1e9 * abs(@m.xdut.xfb.xfb1_n.{$nl}[id] + @m.xdut.xfb.xfb1_pi.{$pl}[id])
    echo "switch_leak: gain $gain, out $&v(out) V, $&leak_na nA through the gain-1 switch"
    if leak_na > worst
      let worst = leak_na
    end
  end
end

let leak_na = worst
print leak_na
.endc

.end
