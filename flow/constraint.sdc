# gorkey sequencer constraints

current_design gorkey_sequencer

# Define the 1 MHz read clock
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Group the ports
set gateway_inputs [get_ports {pair_first[*] pair_second[*] pair_valid margin}]
set macro_inputs   [get_ports {response flag}]
set reset_input    [get_ports rstn]
set gateway_outputs [get_ports {pair_taken pair_strobe pair_bit pair_flag}]
set macro_outputs  [get_ports {a[*] az msel}]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Constrain the gateway inputs, launched by its registers on rising edges
# and taken here on falling edges
set_input_delay -clock clk -max 200 $gateway_inputs
set_input_delay -clock clk -min 1 $gateway_inputs

# Constrain the bit and flag, which the macro latches 2.6 to 3.5 ns after az rises
set_input_delay -clock clk -max 20 $macro_inputs
set_input_delay -clock clk -min 2 $macro_inputs

# Constrain rstn, which the macro's synchroniser releases after a rising edge
set_input_delay -clock clk -max 10 $reset_input
set_input_delay -clock clk -min 0.5 $reset_input

# Constrain the outputs
set_output_delay -clock clk -max 200 [concat $gateway_outputs $macro_outputs]
set_output_delay -clock clk -min 0 [concat $gateway_outputs $macro_outputs]

# Limit fanout to the Liberty value
set_max_fanout 8 [current_design]

# Derate cells and nets by 5 percent, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
