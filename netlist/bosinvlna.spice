.subckt bosinvlna rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss
xhead pd vdd vdd_sw vss lna_header
xrail vdd_sw vdd_core trim0 trim1 trim2 trim3 trim4 vss lna_rail

* the core's substrate rings join vss here; cin is inside the core
xcore rf_in in n_out sum in sum vdd_core vss vss lna_core
xstep n_out sum knob0 knob1 knob2 vss lna_gain_switch
* cc and cout are inside the follower
xsf n_out rf_out vdd_sw vss lna_follower
.ends bosinvlna
