* three groups by the code 0 reading with two members each by the ratio, two temperature
* steps (edge at 0 C, in kelvin) and three supply steps. Each cell holds its index modulo 32
* as the code and modulo 4 as the knob, so a wrong class or step moves both
.control
compose cal_tester_error values 0.01
compose cal_train_i0_ua values 500 700
compose cal_train_i16_ua values 300 500
compose cal_i0_edges_ua values 550 650
compose cal_ratio_edge_count values 1
compose cal_ratio_edges values 1.40 1.52 1.60
compose cal_temp_edges_k values 273.15
compose cal_vdd_edges values 1.17 1.23
compose cal_codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 0 1 2 3
compose cal_knobs values 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3
.endc
