current_design weaktherm_cal

# CLOCK
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# Every output drives a kit sg13g2_buf_1 ahead of its bridge into the analog blocks.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# LATCH DECISION
# The latch is strobed on the falling edge and its SR stage holds CMP until the next strobe, so CMP is launched by
# the falling edge and read on the rising edge half a period later.
set_input_delay -clock clk -clock_fall -max 300 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# EN AND RDY
# Both are asynchronous and reach only the reset pins; the release is synchronised in the logic, so the reset tree
# keeps a bound on its delay and no hold check.
set_input_delay -clock clk 0 [get_ports {rst_n rdy}]
set_max_delay 50 -ignore_clock_latency -from [get_ports {rst_n rdy}]
set_false_path -hold -from [get_ports {rst_n rdy}]

# OUTPUTS
set analog_outputs [get_ports {cal cal_n ota_rst strobe div_en trim[*] done}]
set_output_delay -clock clk -max 100 $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs
