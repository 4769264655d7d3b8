current_design nivora_block

create_clock -name clk -period 5.0 [get_ports clk]

# async_in is asynchronous to clk by design
set_false_path -from [get_ports {async_in[*]}]
set_output_delay 1.0 -clock clk [get_ports {sync_out[*]}]

set_max_delay 2.0 -from [get_ports chain_in] -to [get_ports chain_out]

set_driving_cell -lib_cell nivora__inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
