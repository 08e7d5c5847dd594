# ---------------------------------------------------------------------------
# constraint.sdc  tobttd_ctrl timing, load as the latch clock
# ---------------------------------------------------------------------------

current_design tobttd_ctrl

set period 20.0
set io_max [expr {0.2 * $period}]
set io_min 1.0

# ---- clock ----
create_clock -name load -period $period [get_ports load]
set_clock_uncertainty 0.25 [get_clocks load]

# ---- inputs ----
# Setting, tap and reset are set up before load falls and held after it;
# the trim words are static, timed alike.
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock load -clock_fall -max $io_max $data_inputs
set_input_delay -clock load -clock_fall -min $io_min $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# ---- outputs ----
# Each output drives a cell's switch decode or a tap's gate and its wire.
# The DAC words are timed from load's falling edge to the next, as their
# pins are, so the feedthroughs get a whole cycle rather than half of one.
set dac_outputs [get_ports {r1_dac[*] r2_dac[*] r3_dac[*] r4_dac[*] r5_dac[*] r6_dac[*] g_dac[*]}]
set_output_delay -clock load -max $io_max [all_outputs]
set_output_delay -clock load -min 0.0 [all_outputs]
set_output_delay -clock load -clock_fall -max $io_max $dac_outputs
set_output_delay -clock load -clock_fall -min 0.0 $dac_outputs
set_load 0.02 [all_outputs]

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05
