* written by make calibration (scripts/calibration.py) from the code sweep of the dies
* in calibration/dies.toml on the extracted core; not edited by hand
.control
compose cal_bin_edges_ua values 407.485 458.394 496.242 536.819 573.3
compose cal_temp_edges_k values 243.15 263.15 286.65 311.65 340.65
compose cal_vdd_edges values 1.155 1.185 1.215 1.245
compose cal_codes values 0 4 9 14 0 1 5 9 13 0 1 5 8 12 16 2 5 8 11 14 3 5 8 10 13 3 5 7 9 11 0 3 8 14 19 0 3 8 13 17 0 3 7 12 16 0 4 7 10 14 0 3 7 9 13 1 3 6 8 10 13 0 0 2 4 13 0 0 1 3 12 0 0 1 2 11 14 0 0 1 11 13 0 0 0 10 12 14 0 0 14 18 0 0 1 13 17 22 0 0 12 16 20 0 0 12 15 18 0 0 11 14 16 19 0 10 12 14 16 18 13 18 24 29 0 13 17 22 26 31 12 16 20 24 28 11 14 18 21 24 10 13 16 19 22 8 11 13 16 18 3 5 6 8 10 2 4 5 7 8 1 3 4 5 7 1 2 3 4 5 0 1 2 3 4 0 0 1 1 2
compose cal_low_gains values 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 0 0 1 1 1 0 0 1 1 1 0 0 0 1 1 0 0 1 1 1 0 0 0 1 1 0 0 0 1 1 0 0 0 1 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
.endc
