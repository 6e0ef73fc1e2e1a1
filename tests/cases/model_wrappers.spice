.subckt lna_fixture port_in port_out pd_drive supply vss
xin port_in rf_in vss lna_input_network
xdut rf_in rf_out pd vdd vss bosinvlna
rgrid supply vdd 2
.ends lna_fixture
.subckt bosinvlna rf_in rf_out pd vdd vss
xcin rf_in in cap_cmim w=20u l=20u
xcore in n_out sum in sum vdd vss lna_core
xcc n_out rf_out cap_cmim w=20u l=20u
.ends bosinvlna
