# agrix_ctrl: timing constraints for the OpenROAD flow (flow/config.mk).
current_design agrix_ctrl

# CLK at most 50 MHz.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# EN, GAIN and RST_N are asynchronous to CLK: each enters through a two-flip-flop
# synchroniser (rtl/agrix_sync.sv), so no path from them is timed.
set_false_path -from [get_ports {EN GAIN[0] GAIN[1] RST_N}]
set_input_transition 0.5 [get_ports {EN GAIN[0] GAIN[1] RST_N}]

# Outputs: each a flip-flop. READY may be read in CLK's domain; the selects and EN_A
# go to the VDD-to-VCC level shifters. A fifth of the period is left for the reader,
# and each pin drives about 10 fF (a level shifter's input and its wire).
set_output_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {READY EN_A SEL25 SEL50 SEL100}]
set_load 0.010 [get_ports {READY EN_A SEL25 SEL50 SEL100}]

# 5 % derate on every delay: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
