# READY sequencer constraints

current_design amalock_ready

set period 10.0
create_clock -name clk_sys -period $period [get_ports CLK_SYS]

# EN and RST_N are asynchronous to CLK_SYS. EN passes the two-flop synchroniser, and both
# only clear the registers, so their paths are not timed.
set_false_path -from [get_ports {EN RST_N}]

set_output_delay [expr {0.2 * $period}] -clock clk_sys [get_ports READY]
set_load 0.01 [get_ports READY]

# Derate cell and wire delays by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
