# ------------------------------------------------------------------------------
# inv_chain.sdc    virtual clock around the inverter chains
# ------------------------------------------------------------------------------

current_design inv_chain

# Each chain of 100 stages takes a few nanoseconds at tt.
create_clock -name virtual -period 10
set_input_delay  0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# GATE carries no clock, since the flow builds no clock tree before ad_buf_2, so
# each chain ends at its latch's D under a path delay of one period.
set_max_delay 10 -from [all_inputs] -to [get_pins l*/D]
