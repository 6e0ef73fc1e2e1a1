* lna_core, extracted form: flat, fingers apart, devices renumbered
.subckt lna_core in out sum fb1 fb2 vdd vss
X0 vdd vdd_core vss rsil l=90u w=2u
X1 n1 in vss vss sg13_lv_nmos w=5u l=0.18u
X2 vss in n1 vss sg13_lv_nmos w=5u l=0.18u
X3 n1 in vdd_core vdd_core sg13_lv_pmos w=12.5u l=0.18u
X4 fb1 n1 vss rppd l=30u w=1u
X5 sum n1 vss vss sg13_lv_nmos w=5.2u l=0.18u
X6 sum n1 vdd_core vdd_core sg13_lv_pmos
+ w=13u l=0.18u
X7 out sum vss vss sg13_lv_nmos w=8u l=0.18u
X8 vdd_core sum out vdd_core sg13_lv_pmos w=20u l=0.18u
X9 out fb2 vss rhigh l=1.75u w=1u
X10 vdd_core vss cap_cmim l=55u w=55u
Cw0 fb1 in 9.9e-17
Cw1 n1 vss 1.5e-15
.ends lna_core
