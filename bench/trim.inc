* static pins of the rail code and the low-gain segment, register outputs at vss or vdd
vtrim0 trim_drive0 0 0
vtrim1 trim_drive1 0 0
vtrim2 trim_drive2 0 0
vtrim3 trim_drive3 0 0
vtrim4 trim_drive4 0 0
vlow low_gain_drive 0 0

* on-chip temperature sensor, read exactly; its error is a table step, run outside ci
btemp sensor 0 v = temper

* the calibration rule, as the tester and the chip carry it out: the bin is the supply
* current at the reference code, 27 C and 1.2 V, pd low less pd high, and the code is
* read from the table by bin, temperature step and supply step. The pins are moved
* with alter and op only, so a mismatch sample stays one die through the search.
.control
set num_threads=1

* the tester's reference code, kept in the constant plot where every later plot sees it
let cal_reference = 16
op
let value = v(supply)
set corner_vdd = $&value
let value = v(sensor)
set corner_temp = $&value

* production test
option temp=27
alter vsup dc = 1.2
foreach bit 0 1 2 3 4
  let level = 1.2 * (floor(cal_reference / 2^$bit) - 2 * floor(cal_reference / 2^($bit + 1)))
  alter vtrim{$bit} dc = $&level
end
op
let value = -i(vsup)
set tester_on = $&value
alter vpd dc = 1.2
op
let value = -i(vsup)
set tester_off = $&value
alter vpd dc = 0
setplot const
let tester_ua = ($tester_on - $tester_off) * 1e6
let cal_bin = floor(length(cal_bin_edges_ua) * mean(tester_ua gt cal_bin_edges_ua) + 0.5)

* in operation
option temp=$corner_temp
alter vsup dc = $corner_vdd
let cal_temp_step = floor(length(cal_temp_edges_k) * mean($corner_temp + 273.15 gt cal_temp_edges_k) + 0.5)
let cal_vdd_step = floor(length(cal_vdd_edges) * mean($corner_vdd gt cal_vdd_edges) + 0.5)
let cal_cell = (cal_bin * (length(cal_temp_edges_k) + 1) + cal_temp_step) * (length(cal_vdd_edges) + 1) + cal_vdd_step
let cal_code = cal_codes[cal_cell]
let cal_low_gain = cal_low_gains[cal_cell]
foreach bit 0 1 2 3 4
  let level = $corner_vdd * (floor(cal_code / 2^$bit) - 2 * floor(cal_code / 2^($bit + 1)))
  alter vtrim{$bit} dc = $&level
end
let level = $corner_vdd * cal_low_gain
alter vlow dc = $&level
echo "tester_ua = $&tester_ua"
echo "cal_bin = $&cal_bin"
echo "cal_code = $&cal_code"
echo "cal_low_gain = $&cal_low_gain"
.endc
