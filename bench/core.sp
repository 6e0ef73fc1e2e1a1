* lna_core alone: supply current and 2.44 GHz gain with both feedback ties closed, at the rule's code
.include netlist/lna_header.spice
.include netlist/lna_rail.spice
.include netlist/lna_gain_switch.spice
.include netlist/lna_input_network.spice
.include netlist/lna_follower.spice
.include bench/calibration.inc
.include bench/trim.inc

* supply through the grid and the header, pd and the static pins through 500 ohm
vsup supply 0 dc {vdd} pulse(0 {vdd} 10n 2n 2n 1 2)
rgrid supply vdd 2
vpd pd_drive 0 0
rpd pd_drive pd 500
xhead pd vdd vdd_sw 0 lna_header
rtrim0 trim_drive0 trim0 500
rtrim1 trim_drive1 trim1 500
rtrim2 trim_drive2 trim2 500
rtrim3 trim_drive3 trim3 500
rtrim4 trim_drive4 trim4 500
rknob0 knob_drive0 knob0 500
rknob1 knob_drive1 knob1 500
rknob2 knob_drive2 knob2 500
xrail vdd_sw rail trim0 trim1 trim2 trim3 trim4 0 lna_rail
xwrail rail 0 cparasitic c=20f
vcore rail core_vdd 0

* 50 ohm port through the input network, as in bosinvlna
vport port_s 0 dc 0 ac 1
rport port_s port 50
xin port rf_in 0 lna_input_network
xwrf rf_in 0 cparasitic c=10f

xcore rf_in in out sum in sum core_vdd 0 0 lna_core
xstep out sum knob0 knob1 knob2 0 lna_gain_switch
xwstep out 0 cparasitic c=5f

* next stage, with cc and cout inside the follower
xsf out sf_out vdd_sw 0 lna_follower
* the mixer gate's bias path, so that cout has a dc path
rmix sf_out 0 20k

.control
set num_threads=1
save i(vcore) v(in) v(out) v(core_vdd)

* idle current once settled, from a transient
tran 1n 1u
let core_ua = i(vcore) * 1e6
meas tran idd_ua avg core_ua from=800n to=1u
meas tran vdd_core_v avg v(core_vdd) from=800n to=1u

op
let offset_mv = (v(out) - v(in)) * 1000
echo "offset_mv = $&offset_mv"

ac lin 1 2.44g 2.44g
let gain = db(v(out) / v(in))
echo "gain_db = $&gain"
.endc
.end
