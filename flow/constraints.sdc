# Gain logic constraints

# main clock
create_clock -name clk -period 10 [get_ports clk]

# serial port clocks
# slatch is sclk shifted by half a period, because the port's protocol keeps
# each slatch rise 20 ns from the sclk rises around it.
create_clock -name sclk -period 40 -waveform {0 20} [get_ports sclk]
create_clock -name slatch -period 40 -waveform {20 40} [get_ports slatch]

# step clocks
create_clock -name step_up -period 40 [get_ports step_up]
create_clock -name step_down -period 40 [get_ports step_down]

# clock margins
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# serial data
# The driver changes sdata within 10 ns of the falling edge of sclk.
set_input_delay -clock sclk -clock_fall -max 10 [get_ports sdata]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports sdata]

# reset
# reset_n is asynchronous to every clock. Its delay against clk only gives the bound below a start.
set_input_delay -clock clk 0 [get_ports reset_n]
# Bound the reset net to half a clk period, since reset_sync times its release into clk.
set_max_delay 5 -ignore_clock_latency -from [get_ports reset_n]
# The reset is asynchronous, so its removal has no clock edge to hold against.
set_false_path -hold -from [get_ports reset_n]

# outputs
# select drives the DAC's switch inverters beside the block, and the AGC reads code on clk.
set_output_delay -clock clk -max 2 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# toggles into the clk domain
foreach toggle {latch_toggle up_toggle down_toggle} {
    # Bound each toggle to one clk period, because a two-stage synchroniser samples it.
    set_max_delay 10 -ignore_clock_latency -from [get_cells ${toggle}*] -to [get_clocks clk]
    # The toggle is asynchronous to clk, so the synchroniser's first stage has no hold check.
    set_false_path -hold -from [get_cells ${toggle}*] -to [get_clocks clk]
}

# holding register into the clk domain
# Bound the word to one clk period, since it is read two clk edges after its toggle reaches the synchroniser.
set_max_delay 10 -ignore_clock_latency -from [get_cells holding*] -to [get_clocks clk]
# The word is still for those two edges, so it needs no hold check against clk.
set_false_path -hold -from [get_cells holding*] -to [get_clocks clk]
