current_design devnap_sequencer

# CLOCK
# 50 MHz with the least high time of the datasheet (8 ns) rather than the bench
# clock's 10 ns, because the falling-edge flip-flop that releases ISO_N and
# READY with SETTLE = 0 takes its input from the rising-edge state in that time.
set clk_period 20.0
set clk_high 8.0
create_clock -name CLK -period $clk_period -waveform [list 0.0 $clk_high] [get_ports CLK]

# HOST INTERFACE
# SLEEP, SETTLE, SD, TEST_EN and RST_N come from host flip-flops on the same
# clock through a kit buffer. The least input delay is the fast-corner clock to
# Q of sg13g2_dfrbpq_1.
set inputs [all_inputs -no_clocks]
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock CLK -min 0.1 $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
