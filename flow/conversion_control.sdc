set period 244.140625

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the gated clocks are clk through each sg13g2_lgcp_1, and its own setup and
# hold arcs time the enable, so they need no generated clock

# the ripple counter's first stage toggles on the falling edge of clk, and
# each later stage on the rise of the inverted bit before it
create_generated_clock -name count_0 -source [get_ports clk] -edges {2 4 6} \
  [get_pins stage_0_invert/Y]
for {set stage 1} {$stage < 8} {incr stage} {
  create_generated_clock -name count_$stage -master_clock count_[expr {$stage - 1}] \
    -divide_by 2 -source [get_pins stage_${stage}_cell/CLK] [get_pins stage_${stage}_invert/Y]
}

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# kit inverters on both sides
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# cmp (the comparator) and rst are asynchronous to clk, and each enters a
# two-flop synchroniser. The path to the first stage is bounded at 5 ns, which
# the comparator's delay budget absorbs, and has no hold check. The zero input
# delay only ties the ports to clk, so that the bound is the one check.
set_input_delay 0 -clock clk [get_ports {cmp rst}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {cmp rst}]
set_false_path -hold -from [get_ports {cmp rst}]

# the phases and the code settle within a fifth of a count
set_output_delay -max [expr {0.8 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
