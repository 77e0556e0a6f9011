current_design sequencer

# CLOCK
create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# Each output drives an ls_up, whose input inverter and latch pull-down are about 16 fF of thick-oxide gate.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# ASYNCHRONOUS INPUTS
# pd, c and cmp change at any time relative to clk and reach the logic through synchronisers. After pd falls,
# every register other than a first synchroniser stage loads its own reset value until release_sync has
# settled, so a recovery miss can't upset it. The input delay only bounds the wire to the first stage, and
# the hold and removal checks from these ports are removed.
set asynchronous_inputs [get_ports {pd c[*] cmp}]
set_input_delay -clock clk -max 6000 $asynchronous_inputs
set_input_delay -clock clk -min 0 $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# No register on the battery side samples these levels. The output delay stands for the level shifter's
# settling time (about 10 ns at ss) with a wide margin.
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
