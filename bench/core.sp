* lna_core alone: supply current and 2.44 GHz gain with both feedback ties closed
.include netlist/lna_header.spice
.include netlist/lna_input_network.spice
.include netlist/lna_follower.spice

* supply through the grid and the header, pd driven low through 500 ohm
vsup supply 0 dc {vdd} pulse(0 {vdd} 10n 2n 2n 1 2)
rgrid supply vdd 2
vpd pd_drive 0 0
rpd pd_drive pd 500
xhead pd vdd vdd_sw 0 lna_header
vcore vdd_sw core_vdd 0

* 50 ohm port through the input network and cin, as in bosinvlna
vport port_s 0 dc 0 ac 1
rport port_s port 50
xin port rf_in 0 lna_input_network
xwrf rf_in 0 cparasitic c=10f
xcin rf_in in cap_cmim w=20u l=20u

xcore in out sum in sum core_vdd 0 lna_core

* next stage: cc into the follower gate and its wire
xcc out sf_in cap_cmim w=20u l=20u
xwcc sf_in 0 cparasitic c=5f
xsf sf_in sf_out vdd_sw 0 lna_follower
xwsf sf_out 0 cparasitic c=5f

.control
set num_threads=1
save i(vcore) v(in) v(out)

* idle current once settled, from a transient
tran 1n 1u
let core_ua = i(vcore) * 1e6
meas tran idd_ua avg core_ua from=800n to=1u

op
let offset_mv = (v(out) - v(in)) * 1000
echo "offset_mv = $&offset_mv"

ac lin 1 2.44g 2.44g
let gain = db(v(out) / v(in))
echo "gain_db = $&gain"
.endc
.end
