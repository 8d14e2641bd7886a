current_design haviq_dsp

set period 2.5
create_clock -name clk -period $period [get_ports clk]

# the clock arrives through 50 ohm with 100 ps edges
set_input_transition 0.1 [get_ports clk]

# toggle is launched by the samplers on the same clk pin: their clock buffer's latency,
# the flip-flop clock-to-output and the xor, taken from transistor runs of the samplers,
# the longest at ss_cold and the shortest at ff_hot
set_input_delay -clock clk -max $::env(HAVIQ_TOGGLE_MAX_NS) [get_ports {toggle[*]}]
set_input_delay -clock clk -min $::env(HAVIQ_TOGGLE_MIN_NS) [get_ports {toggle[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__xor2_1 -pin X [get_ports {toggle[*]}]

# rst_n comes from a reset register on clk elsewhere on the chip, given a fifth of the
# period for its wire; its release is resynchronised here, so recovery is a margin check
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# the outputs feed registers on clk in the chip's digital core: a fifth of the period for
# the wire and their setup, and no hold requirement beyond the register's own
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
