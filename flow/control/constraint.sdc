current_design control

# VIRTUAL CLOCK
# The block has no clock. pd and trim come from registers of the transceiver's
# control word, and the switch gates settle long before the next word, so the
# decode is timed inside one 10 ns period of that word's clock.
create_clock -name control_clock -period 10

# PORT BUDGETS
# The registers and the route to our pins take 40% of the period, and the tail
# switches' gate lines the next 40%, which leaves 2 ns for the decode.
set_input_delay 4 -clock control_clock [all_inputs]
set_output_delay 4 -clock control_clock [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
