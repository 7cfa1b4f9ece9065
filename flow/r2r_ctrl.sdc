# ---------------------------------------------------------------------------
# r2r_ctrl.sdc  timing constraints of the gain select logic
# ---------------------------------------------------------------------------

current_design r2r_ctrl

# clock at the ADC's maximum
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.1  [get_clocks clk]

# gain and rst_n come from the ADC controller on the same clock
set inputs [get_ports {gain[*] rst_n}]
set_input_delay -max 4.0 -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_input_transition 0.1 $inputs

# sel drives the switch drivers of the gain network
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
