current_design sequencer

# clk follows the timing unit's pre. the period stands for the shortest precharge
# (104 ns at ff_hot with the resistor's temperature coefficient), not for the bit period,
# so a path that meets it settles within the precharge after its edge
create_clock -name clk -period 100 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the inputs come from the output stages of the timing unit and the sense amplifier,
# and each output drives one sky130_fd_sc_hd__buf_2 beside the array and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# dout changes only during evaluate. it is stable from 5 ns before each rising edge
# until the end of the precharge that follows, which lasts longer than the period,
# so its earliest change (-min) lies a whole period after the edge
set_input_delay -clock clk -max 95 [get_ports dout]
set_input_delay -clock clk -min 100 [get_ports dout]

# reset is asynchronous, but the timing unit stands still while it is high and gives
# the first rising edge a whole phase after release, so release is timed as an input
# that settles a period ahead of an edge and never follows one within a period
set_input_delay -clock clk -max 0 [get_ports reset]
set_input_delay -clock clk -min 100 [get_ports reset]

# the array needs most of the precharge to settle after a row or column change,
# so the outputs must settle within the first 10 ns of it
set_output_delay -clock clk -max 90 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# the row drivers are judged with a row that reaches them with pre's rising edge, and pre
# rises after clk by up to 0.61 ns at 1.8 to 1.98 v and up to 1.74 ns at 1.5 v (timing unit with
# its loads in the macro). one value serves both libraries, so it is set for the fast one, where
# the rows leave about 1.0 ns after clk. with -2 ns the flow found no hold buffer that kept setup
# at the slow corner, and its hold slack there showed the rows leaving at least 3.4 ns after clk
set_output_delay -clock clk -min -0.8 [get_ports {row[*]}]
