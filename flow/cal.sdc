# Calibration logic constraints

current_design dsm_cal

# Define the 1.024 MHz modulator clock
set period 976.5625
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net delay by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from small buffers and load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budget the bitstream from the comparator
# BS changes up to 38.9 ns after CLK rises (the drawn comparator at ss_hot) and is sampled on CLK
# falling, so it is launched on the rising edge here with a 45 ns budget and timed against the
# falling edge half a period later.
set_input_delay -clock clk -max 45 [get_ports BS]
set_input_delay -clock clk -min 0 [get_ports BS]

# Budget the reset and the outputs at a fifth of the period
# RST_N clears the registers directly, so its release is timed by recovery and removal checks
# as if launched on a rising edge of CLK.
set io_budget [expr {0.2 * $period}]
set_input_delay -clock clk -max $io_budget [get_ports RST_N]
set_input_delay -clock clk -min 0 [get_ports RST_N]
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
