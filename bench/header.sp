lna_header on-resistance with pd low

vsup vdd 0 {vdd}
vpd pd_drive 0 0
rpd pd_drive pd 500
xhead pd vdd vdd_sw 0 lna_header

* the typical current of the whole ip
iload vdd_sw 0 dc 0.5m

.control
set num_threads=1
save v(vdd) v(vdd_sw)

op
let drop = v(vdd) - v(vdd_sw)
let ron = drop / 0.5e-3
let drop_mv = drop * 1000
echo "ron_ohm = $&ron"
echo "drop_mv = $&drop_mv"

* code 0 at the fastest corner
alter iload dc = 2.5m
op
let drop = v(vdd) - v(vdd_sw)
let ron = drop / 2.5e-3
let drop_mv = drop * 1000
echo "ron_peak_ohm = $&ron"
echo "drop_peak_mv = $&drop_mv"
.endc
.end
