# ============================================================================
# sequencer.sdc   timing constraints of the sequencer
# ============================================================================

current_design sequencer

# ----------------------------------------------------------------------------
# Clock and ports
# ----------------------------------------------------------------------------

set clock_period 1000.0
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk [get_ports {en rst_n}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
