* lna_core as magic extracts it, one device of each group and no wiring
.subckt lna_core rf in out sum fb1 fb2 vdd_core vss sub
X0 n1 in vdd_core vdd_core sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0
X1 vss in n1 sub sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0
X2 vdd_core n1 sum vdd_core sg13_lv_pmos w=3.25u l=0.18u pre_layout=0
X3 sum n1 vss sub sg13_lv_nmos w=2.6u l=0.18u pre_layout=0
X4 out sum vdd_core vdd_core sg13_lv_pmos w=5u l=0.18u pre_layout=0
X5 vss sum out sub sg13_lv_nmos w=4u l=0.18u pre_layout=0
X6 n1 fb1 sub rppd l=50u w=1u
X7 out fb2 sub rppd l=14u w=0.5u
X8 vdd_core vss cap_cmim l=55u w=55u
X9 in rf cap_cmim l=20u w=20u
Rfloat0 net_0_7 0 1e15
.ends lna_core
