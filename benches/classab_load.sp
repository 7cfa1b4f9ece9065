* classab_load.sp  off output device under a heavy load, gain 1
* ---------------------------------------------------------------------------
* out is held at 0.9 V by the gain-1 loop while iload draws 0.6 mA from it
* (the pmos sources, the nmos is the off device) and then pushes 0.6 mA into
* it (the reverse). 0.6 mA is twice the quiescent current at tt, where the
* off device is close to its floor. off_share_pct is the larger of the two
* off-device currents as a share of that device's own current without load.
* The currents are device probes, so this deck runs on the schematic
* netlists.

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.9

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 {vcm}
rsrc  src inp 1k

vsel  sel_s 0 {vdd}
rsel0 sel_s sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog
cload out 0 10p
iload out 0 dc 0

.control
set pl = msky130_fd_pr__pfet_01v8_lvt
set nl = msky130_fd_pr__nfet_01v8_lvt
save @m.xdut.xclass.xm17.{$pl}[id] @m.xdut.xclass.xm18.{$nl}[id] v(out)
dc iload -0.6m 0.6m 0.6m
let p = abs(@m.xdut.xclass.xm17.{$pl}[id])
let n = abs(@m.xdut.xclass.xm18.{$nl}[id])
let sink_share = 100 * p[0] / p[1]
let source_share = 100 * n[2] / n[1]
let quiescent_ua = 1e6 * p[1]
let out_sink = v(out)[0]
let out_source = v(out)[2]
echo "classab_load: quiescent $&quiescent_ua uA; sinking, xm17 keeps $&sink_share %; sourcing, xm18 keeps $&source_share %"
echo "classab_load: out $&out_sink V sinking, $&out_source V sourcing"

* the loop must still hold out under both loads
if abs(out_sink - 0.9) > 0.02 or abs(out_source - 0.9) > 0.02
  echo "classab_load: out left 0.9 V under load, no figure"
else
  let off_share_pct = sink_share
  if source_share > sink_share
    let off_share_pct = source_share
  end
  print off_share_pct
  print quiescent_ua
end
.endc

.end
