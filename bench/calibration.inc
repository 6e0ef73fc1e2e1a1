* written by make calibration (scripts/calibration.py) from the sweep of the kit's
* corner dies on the extracted core; not edited by hand
.control
compose cal_tester_error values 0.01
compose cal_train_i0_ua values 599.24 1370.46
compose cal_train_i16_ua values 372.41 694.96
compose cal_i0_edges_ua values 843.338 1242.7
compose cal_ratio_edge_count values 2
compose cal_ratio_edges values 1.49745 1.57174 1.74784 1e+09 2.04287 2.18606
compose cal_temp_edges_k values 243.15 263.15 286.65 311.65 340.65
compose cal_vdd_edges values 1.155 1.185 1.215 1.245
compose cal_codes values 0 0 3 4 9 0 0 3 4 9 0 0 0 5 8 0 1 5 5 8 1 2 4 5 10 1 1 4 6 8 0 0 0 1 9 0 0 0 2 8 0 0 1 5 8 0 1 2 5 8 1 2 2 5 7 1 2 4 4 8 0 0 1 2 6 0 0 1 2 5 0 0 4 0 8 0 1 0 3 7 1 2 1 5 7 1 1 3 4 6 9 1 4 7 10 9 5 4 7 9 8 6 8 6 9 8 5 8 10 8 8 8 7 9 11 7 7 9 9 11 5 5 2 1 7 1 6 2 4 7 5 6 2 4 9 5 0 9 6 8 5 2 4 5 7 7 5 7 8 10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 11 8 11 12 11 10 11 10 12 12 10 10 11 11 13 9 9 11 13 12 12 8 10 12 13 12 12 12 11 12 8 9 11 9 11 11 8 10 9 10 10 7 9 11 13 9 9 11 10 12 8 8 10 11 13 11 12 9 11 12 8 9 8 10 12 8 8 7 9 11 10 7 9 8 9 9 7 8 10 11 8 8 10 9 10 11 8 9 11 12
compose cal_knobs values 0 0 0 1 1 0 0 0 1 1 0 0 1 1 1 0 0 0 1 1 0 0 0 1 0 0 0 0 0 0 0 0 1 2 1 0 0 1 2 1 0 0 1 1 1 0 0 1 1 1 0 0 1 1 1 0 0 0 1 0 0 0 1 2 2 0 0 1 2 2 0 0 0 3 1 0 0 2 2 1 0 0 2 1 1 0 1 1 1 1 1 3 3 3 3 1 2 3 3 3 1 2 2 3 3 1 2 2 2 3 1 1 2 2 2 1 1 1 2 2 2 2 4 5 4 3 2 4 4 4 2 2 4 4 3 2 4 1 3 3 2 3 3 3 3 1 2 2 2 2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 3 4 4 4 5 3 3 4 4 4 3 3 3 4 4 3 3 3 3 3 2 3 3 3 3 2 2 2 3 3 4 4 4 5 5 3 4 4 5 5 3 4 4 4 4 3 3 3 4 4 3 3 3 3 3 2 2 3 3 3 4 4 5 5 5 4 4 5 5 5 3 4 4 5 5 3 4 4 4 4 3 3 3 4 4 2 3 3 3 3
.endc
