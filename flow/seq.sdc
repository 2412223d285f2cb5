# Timing constraints of the sequencer (rtl/seq.sv) for the OpenROAD flow.
# clk: the 32 MHz crystal reference (31.25 ns). Every flop is clocked from the clock gate's output,
# which carries clk: the gate's enable is timed by its own setup and hold check against clk.
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5% derate on every delay: late paths 5% slower, early paths 5% faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# en, band, tune, pwr and ramp are asynchronous to clk. Each enters through flops that synchronise it
# (en_s1, en_s2 and idle_q for en; band_s1, band_s2; tune_s1, tune_s2; pwr_s1, pwr_s2; ramp_s1,
# ramp_s2), or resets flops whose D equals their reset value at its release (en, and en with ramp
# through hold_q's clear), or opens the clock gate, whose latch takes it in the low phase of clk; none
# is a timed path.
set async_ins [get_ports {en band[0] band[1] tune[0] tune[1] tune[2] pwr[0] pwr[1] pwr[2] ramp[0] ramp[1]}]
set_false_path -from $async_ins
set_input_transition 0.2 $async_ins

# The outputs feed the analog level shifters, which take them untimed; they settle within a cycle
# of the clock edge (a flop output each), judged here against a zero external delay. The nine trim
# lines (tf, ta, tb) and the level code (lvl, step 6) are flop outputs like the bank bits.
set outs [get_ports {bias_en fc cas_en drv_en bank_a bank_b active tf[*] ta[*] tb[*] lvl[*]}]
set_output_delay 0.0 -clock clk $outs
set_load 0.02 $outs
