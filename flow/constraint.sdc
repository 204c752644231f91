# ==============================================================================
# constraint.sdc -- rx_logic timing in ps and fF
# ==============================================================================
current_design rx_logic

set period     1333.3
set word_half  [expr {$period / 4.0}]
set io_budget  [expr {$period * 0.3}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk_logic -period $period [get_ports clk_logic]

# The deserialiser's 1.5 GHz word clock, aligned with clk_logic at the port
create_clock -name clk_word -period [expr {$period / 2.0}] -waveform [list 0 $word_half]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set codes   [get_ports {pi_d[*] pi_x[*] tap[*] boost1[*] boost2[*] trim_*[*] cal pd}]
set readout [get_ports {reg_rdata[*] state[*] status[*]}]

set_input_transition 20 $inputs
set_load 10 $codes
set_load 4  $readout

# ------------------------------------------------------------------------------
# Deserialiser words
# ------------------------------------------------------------------------------
# Each word changes on a falling edge of clk_word, a quarter clk_logic period
# after the clk_logic edge that captures the word before it, so launch and
# capture are a quarter period apart.
set words [get_ports {data_word[*] edge_word[*] err_word[*]}]
set_input_delay -clock clk_word -clock_fall -max 100 $words
set_input_delay -clock clk_word -clock_fall -min 0   $words

# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------
set registers [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay  -clock clk_logic -max $io_budget $registers
set_input_delay  -clock clk_logic -min 0          $registers
set_output_delay -clock clk_logic -max $io_budget $readout
set_output_delay -clock clk_logic -min 0          $readout

# ------------------------------------------------------------------------------
# Analog codes
# ------------------------------------------------------------------------------
# The interpolators latch their codes while ld (clk_logic) is low, so pi_d
# and pi_x must settle within half a period of the rising edge that launches
# them, and must hold until that edge has closed the latches.
set interpolator [get_ports {pi_d[*] pi_x[*]}]
set_output_delay -clock clk_logic -max [expr {$period / 2.0}] $interpolator
set_output_delay -clock clk_logic -min 0                      $interpolator

set static_codes [get_ports {tap[*] boost1[*] boost2[*] trim_*[*] cal pd}]
set_output_delay -clock clk_logic -max $io_budget $static_codes
set_output_delay -clock clk_logic -min 0          $static_codes

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst asserts asynchronously while the deserialiser holds clk_logic still,
# and its release is synchronised inside, so it keeps only a bound on its
# delay and no hold check.
set_input_delay -clock clk_logic 0 [get_ports rst]
set_max_delay -ignore_clock_latency $period -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
