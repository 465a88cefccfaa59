# ==========================================================================
# constraint.sdc   Divider timing for the flow and its report
# ==========================================================================

current_design divider

# CK4 at 4f, 400 kHz at the top of the band
set clock_period 2500.0

create_clock -name ck4 -period $clock_period [get_ports CK4]

# Inputs
set_input_transition 0.5 [all_inputs]

# RESET_N is released midway between two rising CK4 edges
set_input_delay [expr {0.5 * $clock_period}] -clock ck4 [get_ports RESET_N]

# Outputs: two mixer switch gates and the wire to the mixer
set_load 0.025 [all_outputs]
set_output_delay 0.0 -clock ck4 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
