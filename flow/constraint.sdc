# moorclock_ctrl, times in ps

set ref_period 4000
set fb_period 4000
set io_delay [expr {0.2 * $ref_period}]
set crossing_bound [expr {0.25 * $ref_period}]

# clocks
# fb is the divided ring. It runs at the reference rate only when the loop is
# locked, so the two clocks are asynchronous and every path between them is a
# crossing.
create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name fb -period $fb_period [get_ports fb]

# on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port
set_input_delay $io_delay -clock ref [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay $io_delay -clock ref [get_ports reg_rdata*]

# analog controls
set_output_delay 0 -clock ref [get_ports {band* nsel* hold preset sel rstb pd}]

# asynchronous inputs
set_input_delay 0 -clock ref [get_ports {rst_n on_byp}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_ports {rst_n on_byp}]
set_false_path -hold -from [get_ports {rst_n on_byp}]

# crossings
# Every crossing is launched on the falling edge of its clock, so at lock the
# data has about half a period before the other clock's rising edge samples
# it. We bound each crossing to a quarter period with the clock tree left out,
# which keeps the Gray count exact at lock, and drop the hold check, which has
# no meaning between asynchronous clocks. set_clock_groups would remove the
# bound as well.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# The reference monitor's lost flag is read through reg_rdata without a
# synchronizer, so the reader gets the register port's own budget on top of the
# crossing bound.
set_max_delay [expr {$crossing_bound + $io_delay}] -ignore_clock_latency \
  -from [get_clocks fb] -to [get_ports reg_rdata*]

# The reference monitor clears its edge counts with ref itself, gated by the
# clear from the sequencer. The tree builder treats those clears as clock sinks
# and buffers them, and the count of the next fb edge relies on the release
# landing within half an fb period, so the release gets the crossing bound of
# its own.
set_max_delay $crossing_bound -ignore_clock_latency \
  -through [get_nets {reference_monitor.high_clear_n reference_monitor.low_clear_n}]
