current_design coife_ctrl

create_clock -name sclk -period 20.0 [get_ports sclk]

# the master changes sdi and csb on the falling edge (mode 0), and rst_n is timed like csb
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports {sdi csb rst_n}]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports {sdi csb rst_n}]

set_output_delay -clock sclk -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# codes settle within one period of the writing edge
set_output_delay -clock sclk -max 0.0 [get_ports {rng enable tap0* tap1* tap2* bank* trim*}]
set_output_delay -clock sclk -min 0.0 [get_ports {rng enable tap0* tap1* tap2* bank* trim*}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
