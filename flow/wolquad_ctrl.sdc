# wolquad_ctrl constraints
current_design wolquad_ctrl

# reference clock, 78.125 MHz
create_clock -name clk -period 12.8 [get_ports clk]

# The reference after the PFD's replica of the divider release path. It only retimes the race's
# end request from the falling clk edge, so it stays synchronous to clk, with the replica's delay
# over the corners (0.64 ns at ff_cold to 1.14 ns at ss_cold, from bench model) as its source
# latency.
create_clock -name ref_late -period 12.8 [get_ports ref_late]
set_clock_latency -source -early 0.4 [get_clocks ref_late]
set_clock_latency -source -late 1.2 [get_clocks ref_late]

# The divider output that clocks the race counter. It runs at whatever frequency the band under
# test gives, up to 2.78 GHz / 32 (11.5 ns) at ff_cold in bench vco, so it gets 10 ns.
create_clock -name fdiv -period 10.0 [get_ports fdiv]

# The fdiv counter is read through the Gray-coded gray_meta pair and the arbiter through the
# won_sync pair, and count_clear releases the counter well before its first edge, so no path
# between fdiv and the reference domain is timed.
set_clock_groups -asynchronous -group {clk ref_late} -group {fdiv}

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % on cells and nets at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
# The analog block drives every input through a small kit buffer (a stronger one for the
# clocks) and loads each output with a gate or flop input plus about 15 fF of wire.
set data_inputs [get_ports {rst_n standby win iq_cmp reg_addr* reg_wdata* reg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk ref_late fdiv}]
set_load 0.02 [all_outputs]

# port budgets against clk
# Inputs come from flops on the reference in the analog block and from the register host, with
# clock-to-output and wire well inside 4 ns at the slow corner. rst_n has no synchroniser here,
# so its release is timed like any input and must come from a flop on the reference. Outputs
# are captured on the reference in the analog block (the retiming flop for div_rst, the
# detector's flops that pfd_rst releases), and 2 ns covers their setup or recovery, the offset of
# their clock from this clk port and the wire. div_rst, pfd_rst and cp_en leave on the falling
# edge, so they get half a period less 2 ns.
set_input_delay -clock clk -max 4.0 $data_inputs
set_input_delay -clock clk -min 0.2 $data_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Synchronisers. standby and win are asynchronous to the reference and enter through two-flop
# synchronisers, so only their first stage sees them: that path is bounded to one period
# instead of timed against an input delay, and has no hold check.
set sync_inputs [get_ports {standby win}]
set sync_first [get_pins {standby_sync[0]*/D win_sync[0]*/D}]
set_max_delay 12.8 -from $sync_inputs -to $sync_first
set_false_path -hold -from $sync_inputs -to $sync_first
