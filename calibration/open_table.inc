* the table of the calibration sweep, which takes only the rule's readings: no tester
* error, no training range and every cell at code 16 with the knob off
.control
compose cal_tester_error values 0
compose cal_train_i0_ua values 1 1e6
compose cal_train_i16_ua values 1 1e6
compose cal_i0_edges_ua values 1e9
compose cal_ratio_edge_count values 1
compose cal_ratio_edges values 1e9 1e9
compose cal_temp_edges_k values 1e9
compose cal_vdd_edges values 1e9
compose cal_codes values 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16
compose cal_knobs values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
.endc
