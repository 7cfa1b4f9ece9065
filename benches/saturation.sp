* saturation.sp  smallest Vds - Vdsat at the operating point, gain 1
* ---------------------------------------------------------------------------
* Every MOSFET that must stay saturated is listed below; the figure is the
* smallest Vds - Vdsat over the list, in mV, and the worst device is
* echoed. The margins are read from device probes, which extraction
* renumbers, so this deck runs on the schematic netlists in a
* configuration of its own (signoff/r2r_saturation.toml).
*
* Left out, with the reason:
*   pair and tails of the type that is off at its rail: the n pair and its
*   tails at 0.15 V, the p pair and its tails at 1.65 V (at ff, 105 C the p
*   pair still conducts at 1.65 V on a tail in triode, as it fades out)
*   class-AB control and output devices at 0.15 and 1.65 V, where out sits
*   at a rail with one output device in triode
*   xq21, the V-to-I limiter, which is in triode until it limits
*   xq3 and xq4, the centre clamps, which are off inside their levels
*   the gain network: switches conduct in triode, drivers are logic

.include ../cells/r2r_driver.spice

.param vdd = 1.8  vcm = 0.9
.csparam level = {vcm}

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

.control
set nl = msky130_fd_pr__nfet_01v8_lvt
set pl = msky130_fd_pr__pfet_01v8_lvt
set ns = msky130_fd_pr__nfet_01v8
set ps = msky130_fd_pr__pfet_01v8

* summing stage and floating source
set devices = ( xclass.xm5.$pl xclass.xm6.$pl xclass.xm7.$pl xclass.xm8.$pl xclass.xm9.$nl xclass.xm10.$nl )
set devices = ( $devices xclass.xm11.$nl xclass.xm12.$nl xclass.xm13.$nl xclass.xm14.$pl )

* gm loop
set devices = ( $devices xgm.xq1.$pl xgm.xq2.$ns xgm.xq5.$pl xgm.xq6.$ns )
set devices = ( $devices xgm.xq7a.$nl xgm.xq7b.$nl xgm.xq8a.$nl xgm.xq8b.$nl )
set devices = ( $devices xgm.xq9a.$ns xgm.xq9b.$ns xgm.xq10a.$ns xgm.xq10b.$ns )
set devices = ( $devices xgm.xq11.$pl xgm.xq12.$pl xgm.xq13.$pl xgm.xq14.$pl xgm.xq15.$nl xgm.xq16.$nl )
set devices = ( $devices xgm.xq17.$nl xgm.xq18.$nl xgm.xq19a.$nl xgm.xq19b.$nl xgm.xq20a.$pl xgm.xq20b.$pl )
set devices = ( $devices xgm.xq22.$pl xgm.xq23.$pl xgm.xq24.$nl xgm.xq25.$nl xgm.xq26.$pl )

* bias references
set devices = ( $devices xbias.xmb0.$ns xbias.xmb1.$ns xbias.xmb2.$pl xbias.xmb3.$ns xbias.xmb4.$pl )
set devices = ( $devices xbias.xmb5.$pl xbias.xmb6.$nl xbias.xmb7.$pl xbias.xmb8.$nl xbias.xmb9.$nl )
set devices = ( $devices xbias.xmb10.$ns xbias.xmb11.$pl xbias.xmb12.$pl xbias.xmb15.$pl xbias.xmb16.$ns )
set devices = ( $devices xbias.xmb17.$ns xbias.xmb18.$ps xbias.xmb19.$ns xbias.xmb20.$pl xbias.xmb21.$pl )
set devices = ( $devices xbias.xmb22.$ns xbias.xmb23.$pl xbias.xmb24.$nl xbias.xmb25.$nl xbias.xmb26.$ns )
set devices = ( $devices xbias.xmb27.$pl xbias.xmb28.$pl xbias.xmb29.$ns xbias.xmb30.$pl xbias.xmb31.$pl )
set devices = ( $devices xbias.xmb32.$ns )

* input pairs and tails by common mode
if level > 0.5
  set devices = ( $devices xinput.xmna.$nl xinput.xmnb.$nl xinput.xrna1.$nl xinput.xrna2.$nl )
  set devices = ( $devices xinput.xrnb1.$nl xinput.xrnb2.$nl xinput.xmtn.$nl xinput.xrtn1.$nl xinput.xrtn2.$nl )
end
if level < 1.3
  set devices = ( $devices xinput.xmpa.$pl xinput.xmpb.$pl xinput.xrpa1.$pl xinput.xrpa2.$pl )
  set devices = ( $devices xinput.xrpb1.$pl xinput.xrpb2.$pl xinput.xmtp.$pl xinput.xrtp1.$pl xinput.xrtp2.$pl )
end

* output stage mid-rail only
if level > 0.5
  if level < 1.3
    set devices = ( $devices xclass.xm15.$nl xclass.xm16.$pl xclass.xm17.$pl xclass.xm18.$nl )
  end
end

op
let worst = 10
set worst_device = none
foreach device $devices
  let margin = abs(@m.xdut.{$device}[vds]) - abs(@m.xdut.{$device}[vdsat])
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
end
let sat_margin_mv = 1000 * worst
echo "saturation: smallest margin on $worst_device"
print sat_margin_mv
.endc

.end
