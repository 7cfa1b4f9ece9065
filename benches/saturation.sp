* saturation.sp  smallest Vds - Vdsat at the operating point, gain 1
* ---------------------------------------------------------------------------
* Every MOSFET of the input, summing, gm loop and bias blocks is listed
* below. sat_margin_mv is the smallest Vds - Vdsat over the devices that
* conduct at {vcm}, out_margin_mv the same over the output pair. The margins are read from device probes, which
* extraction renumbers, so this deck runs on the schematic netlists in a
* configuration of its own.
*
* The output pair is judged apart because with out 60 mV from vdd on a
* 1.71 V supply no pmos can keep 30 mV there, and that miss must not hide
* the rest of the list.
*
* A device counts as off, and is left out with its currents echoed, when
* it carries under 5 % of its own current at 0.9 V (the pair and tails of
* the type that is off at its rail, the class-AB control device that is
* cut) or under 0.1 uA (centre clamps inside their levels). 5 % keeps the
* output device that the class-AB loop turns down in the list. The gain
* network is not listed: its switches sit in triode when closed and its
* drivers are logic.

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

* input pairs, replicas and tails
set devices = ( xinput.xmna.$nl xinput.xmnb.$nl xinput.xmpa.$pl xinput.xmpb.$pl )
set devices = ( $devices xinput.xrna1.$nl xinput.xrna2.$nl xinput.xrnb1.$nl xinput.xrnb2.$nl )
set devices = ( $devices xinput.xrpa1.$pl xinput.xrpa2.$pl xinput.xrpb1.$pl xinput.xrpb2.$pl )
set devices = ( $devices xinput.xmtn.$nl xinput.xrtn1.$nl xinput.xrtn2.$nl )
set devices = ( $devices xinput.xmtp.$pl xinput.xrtp1.$pl xinput.xrtp2.$pl )

* summing stage and output
set devices = ( $devices xclass.xm5.$pl xclass.xm6.$pl xclass.xm7.$pl xclass.xm8.$pl )
set devices = ( $devices xclass.xm9.$nl xclass.xm10.$nl xclass.xm11.$nl xclass.xm12.$nl )
set devices = ( $devices xclass.xm13.$nl xclass.xm14.$pl xclass.xm15.$nl xclass.xm16.$pl )
set outputs = ( xclass.xm17.$pl xclass.xm18.$nl )

* gm loop
set devices = ( $devices xgm.xq1.$pl xgm.xq2.$ns xgm.xq3.$ns xgm.xq4.$ps xgm.xq5.$pl xgm.xq6.$ns )
set devices = ( $devices xgm.xq7a.$nl xgm.xq7b.$nl xgm.xq8a.$nl xgm.xq8b.$nl )
set devices = ( $devices xgm.xq9a.$ns xgm.xq9b.$ns xgm.xq10a.$ns xgm.xq10b.$ns )
set devices = ( $devices xgm.xq11.$pl xgm.xq12.$pl xgm.xq13.$pl xgm.xq14.$pl xgm.xq15.$nl xgm.xq16.$nl )
set devices = ( $devices xgm.xq17.$nl xgm.xq18.$nl xgm.xq19a.$nl xgm.xq19b.$nl xgm.xq20a.$pl xgm.xq20b.$pl )
set devices = ( $devices xgm.xq21.$pl xgm.xq22a.$pl xgm.xq22b.$pl xgm.xq23.$pl xgm.xq24.$nl xgm.xq25.$nl xgm.xq26.$pl )
set devices = ( $devices xgm.xq27.$nl xgm.xq28.$nl xgm.xq29.$nl xgm.xq30.$ns xgm.xq31.$pl xgm.xq32.$ns xgm.xq33.$pl )

* bias references
set devices = ( $devices xbias.xmb0.$ns xbias.xmb1.$ns xbias.xmb2.$pl xbias.xmb3.$ns xbias.xmb4.$pl )
set devices = ( $devices xbias.xmb5.$pl xbias.xmb6.$nl xbias.xmb7.$pl xbias.xmb8.$nl xbias.xmb9.$nl )
set devices = ( $devices xbias.xmb10.$ns xbias.xmb11.$pl xbias.xmb12.$pl xbias.xmb15.$pl xbias.xmb16.$ns )
set devices = ( $devices xbias.xmb17.$ns xbias.xmb18.$ps xbias.xmb19.$ns xbias.xmb20.$pl xbias.xmb21.$pl )
set devices = ( $devices xbias.xmb22.$ns xbias.xmb23.$pl xbias.xmb24.$nl xbias.xmb25.$nl xbias.xmb26.$ns )
set devices = ( $devices xbias.xmb27.$pl xbias.xmb28.$pl xbias.xmb29.$ns xbias.xmb30.$pl xbias.xmb31.$pl )
set devices = ( $devices xbias.xmb32.$ns xbias.xmb8b.$nl xbias.xmb8c.$nl xbias.xmb8d.$nl xbias.xmb8e.$nl )

* mid-rail currents
let ndevices = 0
foreach device $devices
  let ndevices = ndevices + 1
end
alter vsrc dc = 0.9
op
let midrail = vector(200)
let k = 0
foreach device $devices $outputs
  let midrail[k] = abs(@m.xdut.{$device}[id])
  let k = k + 1
end
let iq_p = abs(@m.xdut.xclass.xm17.{$pl}[id])
let iq_n = abs(@m.xdut.xclass.xm18.{$nl}[id])
let supply_mid = abs(i(vdd))
set midplot = $curplot

* margins at the level
alter vsrc dc = $&level
op
let worst = 10
let worst_out = 10
let counted = 0
set worst_device = none
set worst_out_device = none
let k = 0
foreach device $devices $outputs
  let current = abs(@m.xdut.{$device}[id])
  let reference = {$midplot}.midrail[k]
  let margin = abs(@m.xdut.{$device}[vds]) - abs(@m.xdut.{$device}[vdsat])
  if current < 0.05 * reference
    echo "saturation: off, under 5 % of its 0.9 V current: $device $&current A of $&reference A"
  else
    if current < 1e-7
      echo "saturation: off, under 0.1 uA: $device $&current A"
    else
      if reference < 1e-7
        echo "saturation: counted, conducts only away from 0.9 V: $device $&current A"
      end
      let counted = counted + 1
      if margin < 0.03
        echo "saturation: under 30 mV: $device $&margin V at $&current A"
      end
      if k >= ndevices
        if margin < worst_out
          let worst_out = margin
          set worst_out_device = $device
        end
      else
        if margin < worst
          let worst = margin
          set worst_device = $device
        end
      end
    end
  end
  let k = k + 1
end

* output stage against its mid-rail current
let out_p = abs(@m.xdut.xclass.xm17.{$pl}[id])
let out_n = abs(@m.xdut.xclass.xm18.{$nl}[id])
let quiescent = {$midplot}.iq_p
let supply = {$midplot}.supply_mid
let share_p = 100 * out_p / quiescent
let share_n = 100 * out_n / {$midplot}.iq_n
echo "output stage: quiescent at 0.9 V $&quiescent A, supply $&supply A"
echo "output stage: at the level xm17 $&out_p A ($&share_p %), xm18 $&out_n A ($&share_n %)"

* a short device list would pass on what it leaves out
if k > 199
  echo "saturation: more devices than the current table holds"
else
  let sat_margin_mv = 1000 * worst
  let out_margin_mv = 1000 * worst_out
  echo "saturation: $&counted of $&k devices counted, smallest margin on $worst_device"
  echo "saturation: output pair's smallest margin on $worst_out_device"
  print sat_margin_mv
  print out_margin_mv
end
.endc

.end
