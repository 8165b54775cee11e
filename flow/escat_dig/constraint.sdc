# ============================================================================
# constraint.sdc  Timing of escat_dig at 100 kHz
# ============================================================================

current_design escat_dig

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# BS settles after the comparator's decision and the VDD to VDDD shifter.
# RST_N and RANGE come from host logic clocked by the same CLK.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bs range rst_n}]
set_input_delay -max 1000 -clock clk [get_ports bs]
set_input_delay -min   20 -clock clk [get_ports bs]
set_input_delay -max 2000 -clock clk [get_ports {range rst_n}]
set_input_delay -min   20 -clock clk [get_ports {range rst_n}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set_load 0.010 [get_ports swap]
set_load 0.020 [get_ports {dout[*] done}]
set_output_delay -max 2000 -clock clk [all_outputs]
set_output_delay -min    0 -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
