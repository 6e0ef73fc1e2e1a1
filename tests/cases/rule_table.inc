* a small table for the rule's own test: three groups of two members, two
* temperature and two supply steps; each cell's code is its own index
.control
compose cal_tester_error values 0.01
compose cal_train_i0_ua values 600 1300
compose cal_train_i16_ua values 400 900
compose cal_i0_edges_ua values 700 1100
compose cal_ratio_edge_count values 1
compose cal_ratio_edges values 1.5 1.6 2.0
compose cal_temp_edges_k values 300.15
compose cal_vdd_edges values 1.2
compose cal_codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
compose cal_knobs values 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2 3
.endc
