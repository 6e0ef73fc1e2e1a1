bosinvlna s-parameters across the band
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
op
let offset_mv = (v(xfix.xdut.n_out) - v(xfix.xdut.in)) * 1000
let supply_power_mw = -i(vsup) * v(supply) * 1e3
echo "supply_power_mw = $&supply_power_mw"
echo "mixer_gate_v = $&v(xfix.rf_out)"
echo "sbi2_offset_mv = $&offset_mv"

sp lin 9 2.40g 2.48g
let s21db = db(s_2_1)
let s11db = db(s_1_1)
let s22db = db(s_2_2)
meas sp s21_min_db min s21db
meas sp s11_max_db max s11db
meas sp s22_max_db max s22db
meas sp s21_center_db find s21db at=2.44g
set s21_center = $&s21_center_db

* gain from the sbi1 gate to the sbi2 output, and of each stage
ac lin 1 2.44g 2.44g
let core_gain = db(v(xfix.xdut.n_out) / v(xfix.xdut.in))
let sbi1_gain = db(v(xfix.xdut.xcore.n1) / v(xfix.xdut.in))
let ch_gain = db(v(xfix.xdut.n_out) / v(xfix.xdut.xcore.n1))
echo "core_gain_db = $&core_gain"
echo "sbi1_gain_db = $&sbi1_gain"
echo "cherry_hooper_gain_db = $&ch_gain"

* s21 at 2.44 GHz in every knob setting at the rule's code
foreach knob 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    let level = $corner_vdd * (floor($knob / 2^$bit) - 2 * floor($knob / 2^($bit + 1)))
    alter vknob{$bit} dc = $&level
  end
  sp lin 1 2.44g 2.44g
  let knob_s21 = db(s_2_1)
  echo "knob{$knob}_s21_db = $&knob_s21"
end
.endc
.end
