* ---------------------------------------------------------------------------
* r2r_ctrl.spice  gain select logic as an Icarus co-simulation
* ---------------------------------------------------------------------------

* Only the first analysis of an ngspice run reaches Icarus. A later one loads
* no ports and freezes sel, so a deck with this cell runs one analysis.
* rst_n must start low or be pulsed low before clk first rises. Otherwise the
* registers stay unknown and sel shows vdd/2 from the first edge on.

.subckt r2r_ctrl vdd vss clk rst_n gain1 gain0 sel2 sel1 sel0

* Input bridges
* in_low equals in_high to leave no unknown band, because a 0-x-1 edge on clk
* would clock the select registers twice and cut the overlap short.
ain [clk rst_n gain1 gain0] [d_clk d_rst_n d_gain1 d_gain0] r2r_ctrl_in
.model r2r_ctrl_in adc_bridge
+ in_low     = 0.9
+ in_high    = 0.9
+ rise_delay = 10p
+ fall_delay = 10p

* Register model
* The delay stands for the clock-to-output time of a sky130hd flop.
acore [d_clk d_rst_n d_gain1 d_gain0] [d_sel2 d_sel1 d_sel0_n] r2r_ctrl_rtl
.model r2r_ctrl_rtl d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/rtl/r2r_ctrl.vvp"]
+ delay      = 300p

* Output bridges
* sel0 arrives inverted from the register model and is turned upright here.
* The bridges are referred to ground, so vss must sit at 0 V.
ainv d_sel0_n d_sel0 r2r_ctrl_inv
.model r2r_ctrl_inv d_inverter
+ rise_delay = 1p
+ fall_delay = 1p
+ input_load = 1f

aout [d_sel2 d_sel1 d_sel0] [sel2 sel1 sel0] r2r_ctrl_out
.model r2r_ctrl_out dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

.ends r2r_ctrl
