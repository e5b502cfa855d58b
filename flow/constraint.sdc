# Calibration logic at 320 MHz, with a 5% derate for on-chip variation
set clk_period 3.125
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.06 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n dout[*]}]
set_load 0.01 [all_outputs]

# The quantizer's code is valid 2.5 ns after the rising edge and changes only after the
# falling edge.
set_input_delay -clock clk -max 2.5 [get_ports {dout[*]}]
set_input_delay -clock clk -min [expr {$clk_period / 2}] [get_ports {dout[*]}]

# rst_n reaches only the reset synchronizer
set_false_path -from [get_ports rst_n]

# The DAC retimes tone and tone_en on the falling edge that follows, so they are timed
# against that edge with 0.3 ns for the wire and the retiming flip-flop's setup.
set_output_delay -clock clk -clock_fall -max 0.3 [get_ports {tone[*] tone_en}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {tone[*] tone_en}]

# The other outputs are taken on the next rising edge at the latest, with 1.0 ns held
# back for the wire to the far block and its setup.
set_output_delay -clock clk -max 1.0 [get_ports {code[*] mute done y[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] mute done y[*]}]
