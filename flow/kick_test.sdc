# ---------------------------------------------------------------------------
# kick_test.sdc: tclk at 100 MHz with 5% derate
# ---------------------------------------------------------------------------

current_design kick_test

set period 10.0

# clock
create_clock -name tclk -period $period [get_ports tclk]
set_clock_uncertainty -setup 0.20 [get_clocks tclk]
set_clock_uncertainty -hold  0.05 [get_clocks tclk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set inputs  [get_ports {trst_n test shift sdi start}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_input_delay  -clock tclk -max 3.0 $inputs
set_input_delay  -clock tclk -min 1.0 $inputs
set_output_delay -clock tclk -max 3.0 $outputs
set_output_delay -clock tclk -min 0.0 $outputs

# pg_t is asynchronous and enters through the two-flop synchroniser. Its
# wire is bounded to one period, and it has no hold check.
set_max_delay -ignore_clock_latency -from [get_ports pg_t] $period
set_false_path -hold -from [get_ports pg_t]
