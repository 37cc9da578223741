current_design adpll_ctrl

# the stock flow reads the period for its synthesis from a variable of this name
set clk_period 8.333

# clocks
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# the shortest feedback period is 16 cycles of the fastest dco (4.47 ghz at ff), an n = 31
# release shortened by 15 cycles, and fb is high for one first-cell period of two cycles
create_clock -name fb -period 3.5 -waveform {0 0.45} [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# watchdog crossings, each a single bit through two flops: toggle into seen[1:0] and taken
# into taken_sync[1:0] on fb, starved into starved_sync[1:0] on clk_ref. starved also reaches
# lol and lock without a synchroniser, because the reference may be gone. The reset release
# reaches the fb flops while div_rst holds the divider and fb is still.
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# tdc word
# The word counts from the clk_ref pin, which is also the tdc start, and not from the tree.
# It settles 3.7 ns after the rising edge at ss and holds until the tdc reset starts, which
# the tdc guarantees no sooner than 2.0 ns after the falling edge at every corner.
set tdc [get_ports {tdc_q[*]}]
set_input_delay -clock clk_ref -max 3.7 $tdc
set_input_delay -clock clk_ref -clock_fall -min 2.0 -add_delay $tdc

# analog blocks beside the logic
# every code is launched on the falling edge and must reach its block a quarter period before
# the next tdc start
set_input_delay -clock clk_ref 2.0 [get_ports {count[*]}]
set analog_outputs [get_ports {coarse[*] fine[*] fine_groups[*] i1[*] p[*] ext[*] div_rst \
  cnt_en cnt_clr dither[*]}]
set_output_delay -clock clk_ref 2.0 $analog_outputs

# register port and status pins
set host_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk_ref -max 2.5 $host_inputs
set_input_delay -clock clk_ref -min 0.5 $host_inputs
set_output_delay -clock clk_ref 2.5 [get_ports {rdata[*] lock lol calfail}]

# reset
# rst_n is asynchronous and released through adpll_reset_sync, so it keeps a bound and no hold
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_max_delay [expr {$clk_period / 2}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# filter gains
# The held gains, the code's distance from mid-code and the schedule change only at a refresh,
# every fourth period, and every register that reads them through the gain products takes them
# only at the next refresh.
set refreshed [get_cells {loop_filter.kp_held* loop_filter.ki_held* loop_filter.curvature_held*
  loop_filter.distance* loop_filter.schedule*}]
set_multicycle_path 4 -setup -from $refreshed
set_multicycle_path 3 -hold -from $refreshed
