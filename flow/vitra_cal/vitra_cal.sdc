# vitra_cal constraints

current_design vitra_cal

# CALCLK
# The divider gives fLO/64 below 500 MHz and fLO/128 above, so the shortest period is 128 ns.
# The logic is timed at exactly that period, with no margin added or taken off.
set period 128.0
create_clock -name calclk -period $period [get_ports CALCLK]
set_clock_uncertainty -setup 0.5 [get_clocks calclk]
set_clock_uncertainty -hold 0.1 [get_clocks calclk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Analog neighbours on the die
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Comparator decisions
# The comparators decide within a few ns of the strobe at the falling edge, and their NOR latches
# hold each decision through the reset, so CMPI and CMPQ change only in the 5 ns after that edge.
set_input_delay -clock calclk -clock_fall -max 5.0 [get_ports {CMPI CMPQ}]
set_input_delay -clock calclk -clock_fall -min 0.0 [get_ports {CMPI CMPQ}]

# Codes and enables
# The DACs need the rest of the high phase to settle before the strobe, so every output must
# reach its pin within 5 ns of the rising edge at CALCLK.
set outputs [get_ports {DACI[*] DACQ[*] MUTE FAST LOEN DIVEN READY ON}]
set output_budget 5.0
set_output_delay -clock calclk -max [expr {$period - $output_budget}] $outputs
set_output_delay -clock calclk -min 0.0 $outputs

# Strobe
# CMPEN is the low phase of CALCLK gated by the search, so it carries the clock and has no
# output delay. The comparators' few ns count from it, so it must follow CALCLK within 2 ns.
set_max_delay 2.0 -from [get_ports CALCLK] -to [get_ports CMPEN]

# Static pins
# PD, EN and DIVSEL have no timing relation to CALCLK. The sequencer moves only after the
# two-stage synchroniser, so the clear and DIVSEL must reach every register well inside one
# period: they get a 10 ns bound and no hold check. Their gated paths to the outputs keep the
# output budget.
set static [get_ports {PD EN DIVSEL}]
set_input_delay -clock calclk 0.0 $static
set registers [concat [all_registers -data_pins] [all_registers -async_pins]]
set_max_delay 10.0 -ignore_clock_latency -from $static -to $registers
set_false_path -hold -from $static
