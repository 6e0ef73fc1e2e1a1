* written by make calibration (scripts/calibration.py) from the sweep of the kit's
* corner dies on the extracted core; not edited by hand
.control
compose cal_tester_error values 0.01
compose cal_train_i0_ua values 609.75 1345.90
compose cal_train_i16_ua values 377.75 692.49
compose cal_i0_edges_ua values 842.744 1223.75
compose cal_ratio_edge_count values 2
compose cal_ratio_edges values 1.50168 1.57654 1.73644 1e+09 2.01261 2.15205
compose cal_temp_edges_k values 243.15 263.15 286.65 311.65 340.65
compose cal_vdd_edges values 1.155 1.185 1.215 1.245
compose cal_codes values 3 4 1 6 11 3 0 1 6 10 4 1 2 6 10 5 2 6 6 9 6 3 6 6 8 6 7 6 9 12 3 0 2 2 6 0 1 3 2 5 1 2 3 2 10 5 0 3 7 9 6 1 4 6 9 6 4 6 6 11 0 4 3 0 6 1 4 0 0 6 4 0 0 3 6 0 1 1 3 5 3 1 4 3 8 5 2 4 6 8 4 5 5 8 11 4 5 5 7 10 5 5 8 7 9 9 5 7 10 12 9 5 7 9 11 8 9 6 8 10 5 2 5 4 6 2 2 5 4 6 2 2 5 1 5 5 3 11 3 9 5 3 0 6 8 5 5 7 9 10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 12 7 10 13 14 11 7 9 11 14 10 11 8 10 12 9 10 12 9 11 11 9 10 12 14 11 8 10 11 13 8 8 11 10 12 7 8 10 9 11 11 7 9 8 13 10 6 8 10 11 9 6 7 8 10 8 5 7 8 13 8 4 8 7 9 8 6 7 6 8 7 5 7 8 10 7 3 6 5 9 9 2 3 7 8 6 6 3 4 9
compose cal_knobs values 0 0 2 2 2 0 1 2 2 2 0 1 2 2 2 0 1 1 2 2 0 1 1 2 2 0 0 1 1 1 0 1 2 3 3 1 1 2 3 3 1 1 2 3 2 0 2 2 2 2 0 2 2 2 2 0 1 1 2 1 1 0 2 4 3 1 0 3 4 3 0 2 3 3 3 2 2 3 3 3 1 2 2 3 2 0 2 2 2 2 3 3 4 4 4 3 3 4 4 4 3 3 3 4 4 2 3 3 3 3 2 3 3 3 3 2 2 3 3 3 3 4 4 5 5 4 4 4 5 5 4 4 4 6 5 3 4 2 5 4 3 4 6 4 4 3 3 3 3 3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 4 5 5 5 5 4 5 5 5 5 4 4 5 5 5 4 4 4 5 5 3 4 4 4 4 3 4 4 4 4 5 5 5 6 6 5 5 5 6 6 4 5 5 6 5 4 5 5 5 5 4 5 5 5 5 4 5 5 5 4 5 7 6 7 7 5 6 6 7 7 5 6 6 6 6 5 7 6 7 6 4 7 7 6 6 5 5 7 7 5
.endc
