# ==================================================================================================
# seq.sdc   Timing constraints of the test-mode sequencer
# ==================================================================================================

current_design seq

# ---- Clock ---------------------------------------------------------------------------------------

set period 100.0

create_clock -name tck -period $period [get_ports {pins[0]}]
set_clock_uncertainty -setup 0.20 [get_clocks tck]
set_clock_uncertainty -hold  0.05 [get_clocks tck]

# ---- Derate --------------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Tester inputs -------------------------------------------------------------------------------
# The tester changes TRST_N and TEN on the falling edge of TCK, within 10 ns of it.

set tester_inputs [get_ports {pins[1] pins[2]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock tck -max [expr {$period / 2 + 10.0}] $tester_inputs
set_input_delay -clock tck -min [expr {$period / 2 - 10.0}] $tester_inputs

# ---- Control outputs -----------------------------------------------------------------------------
# CTL sets analog switches that hold no state, so the word must settle inside the cycle and
# has no hold requirement beyond the register's own.

set_load 0.010 [all_outputs]
set_output_delay -clock tck -max 10.0 [all_outputs]
set_output_delay -clock tck -min  0.0 [all_outputs]
