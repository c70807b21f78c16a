current_design gcdac_sequencer

# CLOCK
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# FROM THE RECEIVER'S DIGITAL
# code, load, rst_n and pd are launched on the rising edge of the same clk. rst_n and pd clear their
# synchronisers at any time, and the timing here covers their release.
set from_receiver [get_ports {code[*] load rst_n pd}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $from_receiver
set_input_delay -max [expr 0.4 * $clk_period] -clock clk $from_receiver
set_input_delay -min 0.0 -clock clk $from_receiver

# TO THE CLOCK GENERATOR
# Its latches take dbit while clk is low and the other controls while clk is high, and each closes
# at the end of its phase. Every output is therefore timed against the clk edge after its launch,
# with a quarter period left for the wiring and the latch. busy goes to the macro's own pin and
# gets the same budget, and so does drive, the release control of out.
set from_rising [get_ports {busy rst_cyc track sel soft drive}]
set from_falling [get_ports dbit]
set_load 0.02 [all_outputs]
set_output_delay -max [expr 0.25 * $clk_period] -clock clk -clock_fall $from_rising
set_output_delay -min 0.0 -clock clk -clock_fall $from_rising
set_output_delay -max [expr 0.25 * $clk_period] -clock clk $from_falling
set_output_delay -min 0.0 -clock clk $from_falling
