current_design wake_ctrl

# wake_ctrl has no clock. A virtual clock with input and output delays times every path from a
# pin to a pin. Its period is far shorter than the microseconds in which the analog blocks move, and
# the minimum delays are zero, so the hold check sees the cells' own shortest path.
set period 20.0
create_clock -name virtual -period $period
set_input_delay -max [expr {0.2 * $period}] -clock virtual [all_inputs]
set_input_delay -min 0 -clock virtual [all_inputs]
set_output_delay -max [expr {0.2 * $period}] -clock virtual [all_outputs]
set_output_delay -min 0 -clock virtual [all_outputs]

# LOADS
set_input_transition 0.5 [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
