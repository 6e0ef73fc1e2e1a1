.subckt lna_fixture port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 vss
xin port_in rf_in vss lna_input_network
xdut rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss bosinvlna
rgrid supply vdd 2
rtrim0 trim_drive0 trim0 500
rknob0 knob_drive0 knob0 500
rknob1 knob_drive1 knob1 500
rknob2 knob_drive2 knob2 500
.ends lna_fixture
.subckt bosinvlna rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss
xhead pd vdd vdd_sw vss lna_header
xrail vdd_sw vdd_core trim0 trim1 trim2 trim3 trim4 vss lna_rail
xcore rf_in in n_out sum in sum vdd_core vss vss lna_core
xstep n_out sum knob0 knob1 knob2 vss lna_gain_switch
xsf n_out rf_out vdd_sw vss lna_follower
.ends bosinvlna
