# HERD trim SAR constraints

set clk_period 1000.0

# Calibration clock, 1 MHz
create_clock -name CLK -period $clk_period [get_ports CLK]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {COMP RST_N}]
set_load 0.02 [all_outputs]

# Comparator decision
# COMP settles within the half cycle after STROBE rises on the falling edge. It is given 90% of that
# half cycle, so the capture path keeps 50 ns.
set_input_delay -clock CLK -clock_fall -max [expr {0.45 * $clk_period}] [get_ports COMP]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports COMP]

# Reset
# RST_N clears the flops asynchronously and its release reaches them through the reset synchroniser,
# so no path from the port is timed.
set_input_delay -clock CLK 0.0 [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# Switch and DAC controls
# The switches and the trim DAC must settle before the comparator is strobed at mid-cycle, so every
# output must reach its pin within half a cycle of the edge that launches it.
set_output_delay -clock CLK -max [expr {0.5 * $clk_period}] [get_ports {TRIM[*] SHORT FB_OPEN DONE}]
set_output_delay -clock CLK -min 0.0 [get_ports {TRIM[*] SHORT FB_OPEN DONE}]
set_output_delay -clock CLK -clock_fall -max [expr {0.5 * $clk_period}] [get_ports STROBE]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports STROBE]
