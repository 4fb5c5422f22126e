# CLOCKS
# clk is CKL from the clock buffer, which lags the CLK pin by 0.12 ns (ff) to 0.21 ns (ss).
# The port budgets below count from the CLK pin, so they refer to the virtual clock clk_pin,
# which has no latency. write_sdc drops -source_latency_included, so that flag can't be used.
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_latency -source -min 0.12 [get_clocks clk]
set_clock_latency -source -max 0.21 [get_clocks clk]
create_clock -name clk_pin -period 4.0
set_input_transition 0.1 [all_inputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISIONS AND CODE
# q moves once a cycle, 0.7 ns (ff) to 1.6 ns (ss) after CLK, and b 1.1 to 2.2 ns after it.
# These are the delay bench's windows (0.74 to 1.56 ns and 1.15 to 2.15 ns, extracted slice),
# which its rows q_change, q_valid, b_change and b_valid hold. The q window allows 22 ps for a
# decision at full-scale overdrive, faster than the bench's largest.
set decisions [get_ports {q[*]}]
set code [get_ports {b[*]}]
set_input_delay -clock clk_pin -max 1.6 $decisions
set_input_delay -clock clk_pin -min 0.7 $decisions
set_input_delay -clock clk_pin -max 2.2 $code
set_input_delay -clock clk_pin -min 1.1 $code

# RESET
# rst_n is asynchronous and released through the two-stage synchroniser.
set_false_path -from [get_ports rst_n]

# MACRO OUTPUTS
# D and CAL_DONE are sampled outside on the next CLK edge: valid 1.5 ns before it leaves room
# for the user's wiring and setup, and no change before 0.2 ns after the launching edge covers
# the user's hold.
set macro_outputs [get_ports {d[*] cal_done}]
set_output_delay -clock clk_pin -max 1.5 $macro_outputs
set_output_delay -clock clk_pin -min -0.2 $macro_outputs
set_load 0.020 $macro_outputs

# TRIMS
# A new trim word or CAL must be settled by 3 ns after CLK, so the switched capacitors are
# precharged through the rest of the reset phase (CK low, about 1.5 ns) before a decision.
# The search follows every change of a trim word with a decision that it discards (the settle
# cycle of each magnitude bit, and after the sign), and CAL's fall with two discarded
# conversions, so each of them has two cycles to arrive. A change early in the cycle reaches
# only a discarded decision, so there is no hold requirement beyond the edge itself.
set trims [get_ports {tp[*] tn[*] cal}]
set_output_delay -clock clk_pin -max 1.0 $trims
set_output_delay -clock clk_pin -min 0.0 $trims
set_multicycle_path -setup 2 -to $trims
set_multicycle_path -hold 1 -to $trims

# Each trim bit drives the static inverter and switch gates of one slice, and cal drives the
# mode gates of all 31 slices along the column.
set_load 0.005 [get_ports {tp[*] tn[*]}]
set_load 0.150 [get_ports cal]
