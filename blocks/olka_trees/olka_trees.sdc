# The block is asynchronous: a virtual clock only gives the ports a reference
create_clock -name handshake -period 10.0
set_input_delay 1.0 -clock handshake [all_inputs]
set_output_delay 1.0 -clock handshake [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
