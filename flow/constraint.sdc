# ============================================================================
# constraint.sdc : self-test clock, ports and derates
# ============================================================================

current_design selftest

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# REF is S1's gate-drive command at 1 MHz. Its high time is the charging
# phase, up to 0.79 of the period at 2.7 V and 100 mA, so the falling edge
# is placed at 800 ns to leave the turn-off decisions their shortest time.
create_clock -name REF -period 1000 -waveform {0 800} [get_ports REF]
set_clock_uncertainty -setup 0.2  [get_clocks REF]
set_clock_uncertainty -hold  0.05 [get_clocks REF]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# decisions, written about 50 ns after their own REF edge
set_input_delay -clock REF -max 60 [get_ports {UP_ON VALID_ON}]
set_input_delay -clock REF -min 40 [get_ports {UP_ON VALID_ON}]
set_input_delay -clock REF -clock_fall -max 60 [get_ports {UP_OFF VALID_OFF}]
set_input_delay -clock REF -clock_fall -min 40 [get_ports {UP_OFF VALID_OFF}]

# tester pins, moved between 100 ns and 500 ns after REF rises
set_input_delay -clock REF -max 500 [get_ports {START RESET_N}]
set_input_delay -clock REF -min 100 [get_ports {START RESET_N}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set_load 0.02 [all_outputs]

# HOLD must fall before the first step of the integrators, 50 ns after REF
set_output_delay -clock REF -max 950 [get_ports HOLD]
set_output_delay -clock REF -min 0   [get_ports HOLD]

# the tester strobes PASS and COUNT 500 ns after REF rises
set_output_delay -clock REF -max 500 [get_ports {PASS COUNT[*]}]
set_output_delay -clock REF -min 0   [get_ports {PASS COUNT[*]}]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
