* three bins, two temperature steps (edge at 0 C, in kelvin) and three supply steps. Only the
* cell of bin 1 above 0 C at 1.2 V holds code 21 and the low gain
.control
compose cal_bin_edges_ua values 400 600
compose cal_temp_edges_k values 273.15
compose cal_vdd_edges values 1.17 1.23
compose cal_codes values 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
compose cal_low_gains values 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0
.endc
