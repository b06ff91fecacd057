source /opt/signoff/sdc.tcl

# CLOCKS
# fb is set to the DCO's fastest band at the fast corner over the smallest N, 1930 MHz / 14.
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name fb -period 7 [get_ports fb]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# b is retimed by the comparator at least 8 ns ahead of the next reference edge.
set reference [at_mean_arrival ref_clk]
set host [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$reference -max 4 $host
set_input_delay {*}$reference -min 0.5 $host
set_input_delay {*}$reference -max 12 [get_ports b]
set_input_delay {*}$reference -min 0.5 [get_ports b]
set_output_delay {*}$reference -max 4 [all_outputs]
set_output_delay {*}$reference -min 0 [all_outputs]

# CROSSINGS
# The counter's request and acknowledge each cross into a two-flop
# synchroniser, and the fb side's reset releases through its own two
# flops. These paths are held to 5 ns, under the fastest fb period. The
# snapshot is read two reference edges after the acknowledge's first
# stage has taken it, so its bits are held to one reference period.
# None of them has a hold check, and no other path between the clocks is
# excused.
proc crossing {kind pattern count} {
    set found [get_$kind -quiet $pattern]
    if {[llength $found] != $count} { error "$pattern: [llength $found] $kind, not $count" }
    return $found
}
set request_first [crossing pins {counter.request_sync[0]*/D} 1]
set acknowledge_first [crossing pins {counter.acknowledge_sync[0]*/D} 1]
set fb_reset [crossing pins {counter.fb_reset.*/RESET_B} 2]
set snapshot [crossing cells {counter.snapshot[*]*} 9]
set_max_delay 5 -ignore_clock_latency -from [get_clocks ref_clk] -to [concat $request_first $fb_reset]
set_max_delay 5 -ignore_clock_latency -from [get_clocks fb] -to $acknowledge_first
set_max_delay 20 -ignore_clock_latency -from $snapshot -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [concat $request_first $fb_reset]
set_false_path -hold -from [get_clocks fb] -to $acknowledge_first
set_false_path -hold -from $snapshot -to [get_clocks ref_clk]
