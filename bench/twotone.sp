* two-tone intercept of the whole lna, -45 dBm tones at 2.435 and 2.445 GHz
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vpd pd_drive 0 0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

* 3.557 mV peak emf each, -45 dBm available into 50 ohm
vtone1 src tone2 dc 0 sin(0 3.5566m 2.435g)
vtone2 tone2 0 dc 0 sin(0 3.5566m 2.445g)
rsrc src port_in 50
rload port_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xfix.rf_out) v(src) v(port_out)

op
let mixer_gate_v = v(xfix.rf_out)
print mixer_gate_v

* 100 ns to settle, then the 200 ns window on the 5 MHz grid of all four tones
tran 5p 300n 0 5p
let source = v(src)
let load = v(port_out)
wrdata twotone.dat source load
.endc
.end
