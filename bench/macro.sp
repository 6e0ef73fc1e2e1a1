bosinvlna macro supply current and gain on the rule's code
.include netlist/lna_input_network.spice
.include netlist/lna_output_network.spice
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vpd pd_drive 0 0
vp1 port_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 port_out 0 dc 0 ac 0 portnum 2 z0 50
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

.control
set num_threads=1

* gain of the whole macro, straps included, beside the whole-lna benches' figure;
* sp runs before the save list, which would drop its vectors
sp lin 1 2.44g 2.44g
let s21 = db(s_2_1)
echo "macro_s21_db = $&s21"

* idle current once settled, from a transient
save i(vsup)
tran 1n 1u
let supply_ua = -i(vsup) * 1e6
meas tran macro_supply_ua avg supply_ua from=800n to=1u
.endc
.end
