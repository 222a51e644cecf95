# lna_seq constraints
current_design lna_seq

# Bench clock, 32 MHz
set clock_period 31.25
create_clock -name CLK -period $clock_period [get_ports CLK]

# Jitter on setup only: hold compares a single edge
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_input_transition 0.5 [all_inputs]
set_input_delay [expr {0.2 * $clock_period}] -clock CLK [get_ports {CNT[*]}]
set_output_delay [expr {0.2 * $clock_period}] -clock CLK [all_outputs]
set_load 0.02 [all_outputs]

# EN resets every flop and gates the clock. On its release every flop's D
# equals its reset value, except a synchroniser's first stage.
set_false_path -from [get_ports EN]

# BIAS_OK passes two flops. On its reset release the other flops that it
# clears hold their reset value until the synchronised BIAS_OK rises.
set_false_path -from [get_ports BIAS_OK]

# MODE passes two flops before it reaches any logic
set_false_path -from [get_ports MODE]
