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
# Both ends count from the macro's clk pin. Latest: q settled 1.399 ns after
# the slice clock (resolve bench, slow, -40 C, revision 8291d40) plus 0.114 to
# 0.117 ns of clock spine at slow. Earliest: q changed 0.352 ns after the slice
# clock (energy bench, fast, 105 C, same revision) plus 0.051 to 0.056 ns of
# spine at fast, of which the shorter is taken. The spine delays come from a
# scratch run of the resolve bench with a delay measure at revision db50af2.
set_input_delay -clock clk -max 1.516 [get_ports {q[*]}]
set_input_delay -clock clk -min 0.403 [get_ports {q[*]}]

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
