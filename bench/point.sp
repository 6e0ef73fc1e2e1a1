bosinvlna gain, match, noise and supply current at the rule's setting, one point
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc
.options sparse

* noiseless ports, so s21 = 2 v(port_out) and s11 = 2 v(port_in) - 1 per volt of emf,
* and F = 1 + inoise^2 / (4 k T0 Rs) at T0 = 290 K
vsup supply 0 {vdd}
vpd pd_drive 0 0
vsig source 0 dc 0 ac 1
rsource source port_in 50 noisy=0
rload port_out 0 50 noisy=0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

.control
set num_threads=1
op
let supply_ua = -i(vsup) * 1e6
let power_mw = -i(vsup) * v(supply) * 1e3
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"

ac lin 9 2.40g 2.48g
let s21 = db(2 * v(port_out))
let s11 = db(2 * v(port_in) - 1)
let s21_min = vecmin(s21)
let s21_center = s21[4]
let s11_max = vecmax(s11)
echo "s21_min_db = $&s21_min"
echo "s21_center_db = $&s21_center"
echo "s11_max_db = $&s11_max"

noise v(port_out) vsig lin 9 2.40g 2.48g
setplot previous
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max = vecmax(nf)
echo "nf_max_db = $&nf_max"
.endc
.end
