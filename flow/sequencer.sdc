# ==============================================================================
# sequencer.sdc : power-mode sequencer constraints
# ==============================================================================

current_design sequencer

set clk_period  10.0
set io_fraction 0.2
set output_load 0.005

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_load $output_load [all_outputs]

# The port delays count from the rising edge while the state register is
# clocked on the falling one. Each port path therefore has half a period less
# the 2 ns delay (3 ns), which is the tighter of the two readings.
set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk \
  [get_ports {rst_n sleep}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
