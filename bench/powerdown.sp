bosinvlna power-down supply current and isolation
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vp1 port_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 port_out 0 dc 0 ac 0 portnum 2 z0 50
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

* dc 0 holds the lna awake for op and sp, the transient raises pd at 100 ns
vpd pd_drive 0 dc 0 pwl(0 0 100n 0 100.2n {vdd})

.control
set num_threads=1

* awake s21
sp lin 1 2.44g 2.44g
let s21 = db(s_2_1)
echo "awake_s21_db = $&s21"

* pd high held
alter vpd dc = $corner_vdd
op
let supply_ua = -i(vsup) * 1e6
echo "pd_supply_op_ua = $&supply_ua"
set held = $&supply_ua
sp lin 1 2.44g 2.44g
let isolation = -db(s_2_1)
echo "pd_isolation_db = $&isolation"
alter vpd dc = 0

* pd raised on the awake lna
save i(vsup)
tran 1n 80u 0 10n
let supply_ua = -i(vsup) * 1e6
meas tran awake_window avg supply_ua from=50n to=90n
meas tran prior_window avg supply_ua from=60u to=70u
meas tran late_window avg supply_ua from=70u to=80u
echo "awake_supply_ua = $&awake_window"
echo "pd_supply_ua = $&late_window"

* vdd_sw takes tens of microseconds to discharge at the cold corners, and the supply
* current settles with it. The run fails when the last two windows or the current
* with pd held high disagree.
if abs(late_window - prior_window) gt 0.02 * abs(late_window) | abs(late_window - $held) gt 0.05 * abs($held)
  echo "powerdown: the pd-high supply current has not settled ($&prior_window uA, then $&late_window uA, against $held uA held)"
  quit 1
end
.endc
.end
