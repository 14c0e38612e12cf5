source /opt/signoff/sdc.tcl

create_clock -name clk -period 52.083 [get_ports clk]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# level shifters at every port
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 $outputs

# Sense and rst_n are asynchronous to clk and each enters through a synchroniser, and the outputs
# hold static levels once set, so these delays only bound the level shifters and the routes.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
