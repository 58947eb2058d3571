# ------------------------------------------------------------------------------
# constraint.sdc  wake_seq: sample clock, asynchronous enables, analog outputs
# ------------------------------------------------------------------------------

# ---- Clock --------------------------------------------------------------------
# 8 MHz sample clock
set clk_period    125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The post-CTS hook sets clock_tree_built and sources this file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ---- Derate -------------------------------------------------------------------
# cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads --------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---- Asynchronous inputs ------------------------------------------------------
# bound on the path to the flops' clears, under a tenth of a period
set async_bound   10.0

# en: its rise enters only through the two-flop synchroniser and it clears every flop, so it is bounded, not timed to clk.
set_max_delay -ignore_clock_latency $async_bound -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rst_n: a clear alone, released while every D but the synchroniser's is 0, so it is bounded, not timed to clk.
set_max_delay -ignore_clock_latency $async_bound -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- Outputs ------------------------------------------------------------------
# analog level controls, settled within half a period
set out_ports     [get_ports {bias_en amp_en hold ready}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $out_ports
set_output_delay -clock clk -min 0.0                      $out_ports
