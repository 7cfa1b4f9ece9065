* ---------------------------------------------------------------------------
* r2r_driver.spice  driver macro, analog core and gain logic
* ---------------------------------------------------------------------------

.include r2r_input.spice
.include r2r_classab.spice
.include r2r_gmloop.spice
.include r2r_bias.spice
.include r2r_fbnet.spice
.include r2r_analog.spice

* Each bench includes its own r2r_ctrl. The function bench takes the routed
* kit cells (build/gates/r2r_ctrl.spice, from make gates). The others set
* the gain once at most and take the d_cosim model (r2r_ctrl.spice), which
* runs them faster.

.subckt r2r_driver vdd vss inp out ibias clk rst_n gain1 gain0

xctrl   vdd vss clk rst_n gain1 gain0 sel2 sel1 sel0 r2r_ctrl
xcore   vdd vss inp out ibias sel2 sel1 sel0 vinn vinn vint vint r2r_analog

* select lines to the switch drivers, from the floorplan
cwsel2  sel2 vss 3.3f  $ 19 um
cwsel1  sel1 vss 3.5f  $ 20 um
cwsel0  sel0 vss 3.9f  $ 22 um

.ends r2r_driver
