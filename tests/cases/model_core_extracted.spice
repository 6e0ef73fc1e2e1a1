.subckt lna_core in out sum fb1 fb2 vdd_core vss
X0 n1 in vdd_core vdd_core sg13_lv_pmos w=3u l=0.18u
X1 n1 net_2_7 vss rppd l=9.29u w=1u
Cw0 fb1 in 1e-16
Cw1 in n1 1.5e-15
Cw2 n1 sum 1.6e-15
Cw3 n1 vdd_core 5.1e-15
Cw4 n1 net_0_7 3.4e-16
Cw5 in sum 4.4e-16
.ends lna_core
