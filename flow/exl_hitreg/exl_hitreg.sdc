current_design exl_hitreg

# CLOCK
# A 5 ns period keeps the 2.5 ns high phase far above the DICE latch's D to Q delay
# (0.27 to 0.41 ns typ) and its 0.16 ns minimum pulse.
set clock_period 5.0
create_clock -name gate -period $clock_period [get_ports GATE]
set_clock_uncertainty 0.1 [get_clocks gate]

# INPUTS AND OUTPUTS
set_input_delay 1.0 -clock gate [get_ports {HIT* VALID}]
set_output_delay 1.0 -clock gate [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
