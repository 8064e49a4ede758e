# golref controller constraints

set clk_period 1000.0
set tick_period 80.0

create_clock -name clk -period $clk_period [get_ports clk]

# Time the oscillator output as a clock of its own. Both of its edges clock counters.
create_clock -name tick -period $tick_period [get_ports tick]

# Leave the crossings between clk and tick untimed, because the window gate passes through two
# flops and the counts are read only after the gate has closed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks tick]

# Leave rst_n, trim_load and trim_in untimed. The reset is synchronised on release and the
# trim override is static while it is sampled.
set static_inputs [get_ports {rst_n trim_load trim_in[*]}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $static_inputs
set_false_path -from $static_inputs

set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
