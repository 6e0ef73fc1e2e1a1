* shared test fixture: 50 ohm ports on both networks, mixer input load,
* vdd through 2 ohm of grid, pd and the static pins through 500 ohm drivers
.subckt lna_fixture port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 vss
xin port_in rf_in vss lna_input_network
xdut rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss bosinvlna
* the ports' routing outside the macro
xwrf rf_in vss cparasitic c=10f
xwout rf_out vss cparasitic c=10f
rgrid supply vdd 2
rpd pd_drive pd 500
rtrim0 trim_drive0 trim0 500
rtrim1 trim_drive1 trim1 500
rtrim2 trim_drive2 trim2 500
rtrim3 trim_drive3 trim3 500
rtrim4 trim_drive4 trim4 500
rknob0 knob_drive0 knob0 500
rknob1 knob_drive1 knob1 500
rknob2 knob_drive2 knob2 500

* mixer input, gate at its own bias
xmix mix_d rf_out vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xrmix rf_out mix_bias vss rppd w=0.5u l=38u b=0
vmixb mix_bias vss 0.5
vmixd mix_d vss 0.6

xout rf_out port_out vss lna_output_network
.ends lna_fixture
