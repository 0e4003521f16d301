# novrip_control at the fastest SCLK of the chip's SPI master

set sclk_period 100.0
set half_period [expr {$sclk_period / 2}]
set io_delay [expr {0.2 * $sclk_period}]

# clocks
create_clock -name sclk -period $sclk_period -waveform [list 0 $half_period] [get_ports sclk]

# cs_n clocks the word register, and its inverse clears the frame logic asynchronously. We
# draw it as a 200 ns clock that rises half an SCLK period after a sampling edge and falls half
# a period before one, which are the master's cs_n hold and setup around a frame. Timed that
# way, the commit gets 50 ns from the last sampling edge, and the clear's release gets 50 ns of
# recovery and removal against SCLK.
create_clock -name cs_n -period [expr {2 * $sclk_period}] \
    -waveform [list $half_period [expr {3 * $half_period}]] [get_ports cs_n]
set_clock_uncertainty 0.25 [all_clocks]

# The clear reaches the counter and shift register through their reset pins and then the
# word register's inputs, on the same cs_n edge that commits. We time the reset-to-output arcs
# so that this race shows up as a hold check at the word register.
set ::sta_preset_clear_arcs_enabled 1

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# inputs and outputs
set_input_transition 0.5 [all_inputs]
set_load 0.01 [all_outputs]

# The master changes MOSI on the falling edge of SCLK.
set_input_delay -max $io_delay -clock sclk -clock_fall [get_ports mosi]
set_input_delay -min 0 -clock sclk -clock_fall [get_ports mosi]

set_output_delay -max $io_delay -clock cs_n [all_outputs]
set_output_delay -min 0 -clock cs_n [all_outputs]

# rst_n is the chip's power-on reset. It is released with cs_n high and the bus idle, at least
# one SCLK period before a frame starts, so we leave its recovery to that rule.
set_false_path -from [get_ports rst_n]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
