# ----------------------------------------------------------------------------
# constraint.sdc    clock, port budgets and derate of the trim controller
# ----------------------------------------------------------------------------

current_design trim_controller

# ============================================================================
# Clock
# ============================================================================
# The macro's clock, 8 ns high and 4 ns low. Every register of the
# controller takes the rising edge.
set period 12.0
create_clock -name CLK -period $period -waveform {0 8} [get_ports CLK]

# ============================================================================
# Ports
# ============================================================================
set inputs [all_inputs -no_clocks]
set budget [expr {0.3 * $period}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.010 [all_outputs]

# Budgets count from the mean clock arrival at the registers once the tree
# is built (set ::clock_tree_built 1 before reading this file), so the hold
# repair does not pad every input by the tree's latency.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set_input_delay  {*}$outside -max $budget $inputs
set_input_delay  {*}$outside -min 0       $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0       [all_outputs]

# SENSE is Q of the macro, valid within the 8 ns read access after the
# edge that started the read.
set_input_delay {*}$outside -max 8.0 [get_ports {SENSE[*]}]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
