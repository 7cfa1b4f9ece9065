* slew.sp  open-loop slew of the amplifier with the gm loop held
* ---------------------------------------------------------------------------
* Gain 1 at vstart until 10 ns, when the feedback is cut: vinn then sits at
* the middle of the step and inp at its end, so both pairs are fully steered
* as they are halfway through a step of the follower. The V-to-I input is
* held at vgate_hold, its level at vstart.

.param vdd = 1.8  vstart = 0.65  vstop = 1.15  vgate_hold = 0.9

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
vsrc  src 0 pwl(0 {vstart}  10n {vstart}  11n {vstop})
rsrc  src inp 1k

vsel  sel_s 0 {vdd}
rsel0 sel_s sel0 50
rsel1 0 sel1 50
rsel2 0 sel2 50

xdut  vdd 0 inp out ibias sel2 sel1 sel0 vinn vfb vint vgate r2r_analog
cload out 0 10p

* feedback through vfb until the cut
bfb   vinn 0 v = time < 10n ? v(vfb) : {(vstart + vstop) / 2}
vhold vgate 0 {vgate_hold}

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1n 200n
wrdata slew.dat v(out)
.endc

.end
