.subckt bosinvlna rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss
xhead pd vdd vdd_sw vss lna_header
xrail vdd_sw vdd_core trim0 trim1 trim2 trim3 trim4 vss lna_rail

* input coupling, sets the SBI1 bias free of the source
xcin rf_in in cap_cmim w=20u l=20u
xcore in n_out sum in sum vdd_core vss lna_core
xstep n_out sum knob0 knob1 knob2 vss lna_gain_switch
xcc n_out sf_in cap_cmim w=20u l=20u
xsf sf_in sf_out vdd_sw vss lna_follower
xcout sf_out rf_out cap_cmim w=20u l=20u

* wire loads
xwrf rf_in vss cparasitic c=10f
xwcc sf_in vss cparasitic c=5f
xwsf sf_out vss cparasitic c=5f
xwout rf_out vss cparasitic c=10f
xwrail vdd_core vss cparasitic c=20f
xwstep n_out vss cparasitic c=5f
.ends bosinvlna
