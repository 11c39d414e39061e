current_design decoder

# clock
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]

# Once the tree is built the SDC is read again, and the clock must then stay
# propagated, because q is timed against the latency of the decoder's own tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# sg13g2_buf_1 stands in for the slice's output inverter (0.6/1.2 um) on the
# latest end only. The window already holds that inverter's delay into 15 fF,
# so the latest end counts it twice, while the earliest end keeps the measured
# instant with an ideal edge.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -max -lib_cell sg13g2_buf_1 -pin X [get_ports {q[*]}]
set_load 0.015 [all_outputs]

# q window of the extracted slice
# Both ends count from the macro's clk pin, through the clock spine loaded as in
# flash_core (inv_2 into the clkb wire and four inv_4 branches). Latest: q settled
# 1.683 ns after the pin (resolve bench, slow, -40 C), raised to 1.740 ns.
# Earliest: q changed 0.474 ns after the pin (energy bench, fast, 105 C), lowered
# to 0.470 ns. The rows q_input_delay_latest and q_input_delay_earliest hold the
# benches to these two values.
set_input_delay -clock clk -max 1.740 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.470 [get_ports {q[*]}]

# controller
# rst_n and code count from the mean clock arrival at the registers, as the
# top-level tree balances the controller's registers against the decoder's.
# rst_n is launched on the same edge and may change right after it, and 30% of
# the period is kept for the controller's side of each port.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.6 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max 0.6 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*]}]
