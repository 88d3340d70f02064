set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
