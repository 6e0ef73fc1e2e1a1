* stability of the whole lna from its s-parameters, 0.1 to 20 GHz
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vpd pd_drive 0 0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

vp1 port_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 port_out 0 dc 0 ac 1 portnum 2 z0 50

* wrs2p takes its reference impedance from Rbase
.csparam Rbase=50

.control
set num_threads=1
op
let mixer_gate_v = v(xfix.rf_out)
print mixer_gate_v

* 10 MHz steps, so the sweep ends exactly on 20 GHz. stability.s2p holds the rule's own setting
* for the plots, and stability_knobN.s2p each knob setting at the rule's code.
sp lin 1991 0.1g 20g
wrs2p stability.s2p
foreach knob 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    let level = $corner_vdd * (floor($knob / 2^$bit) - 2 * floor($knob / 2^($bit + 1)))
    alter vknob{$bit} dc = $&level
  end
  sp lin 1991 0.1g 20g
  wrs2p stability_knob{$knob}.s2p
end
.endc
.end
