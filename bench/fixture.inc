* shared test fixture: 50 ohm ports on both networks, mixer input load,
* vdd through 2 ohm of grid and pd through a 500 ohm driver
.subckt lna_fixture port_in port_out pd_drive supply vss
xin port_in rf_in vss lna_input_network
xdut rf_in rf_out pd vdd vss bosinvlna
rgrid supply vdd 2
rpd pd_drive pd 500

* mixer input, gate at its own bias
xmix mix_d rf_out vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xrmix rf_out mix_bias vss rppd w=0.5u l=38u b=0
vmixb mix_bias vss 0.5
vmixd mix_d vss 0.6

xout rf_out port_out vss lna_output_network
.ends lna_fixture
