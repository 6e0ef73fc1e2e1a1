* static pins of the rail code and the cherry-hooper knob, register outputs at vss or vdd;
* the rail register powers up at cal_start_code, which the same-sample record moves
.param cal_start_code = 0
vtrim0 trim_drive0 0 {vdd * (floor(cal_start_code / 1) - 2 * floor(cal_start_code / 2))}
vtrim1 trim_drive1 0 {vdd * (floor(cal_start_code / 2) - 2 * floor(cal_start_code / 4))}
vtrim2 trim_drive2 0 {vdd * (floor(cal_start_code / 4) - 2 * floor(cal_start_code / 8))}
vtrim3 trim_drive3 0 {vdd * (floor(cal_start_code / 8) - 2 * floor(cal_start_code / 16))}
vtrim4 trim_drive4 0 {vdd * (floor(cal_start_code / 16) - 2 * floor(cal_start_code / 32))}
vknob0 knob_drive0 0 0
vknob1 knob_drive1 0 0
vknob2 knob_drive2 0 0

* on-chip temperature sensor and supply monitor, read exactly unless a deck offsets
* them; their errors and the hysteresis widen every cell of the table
.param sensor_offset_c = 0 monitor_offset_v = 0
btemp die_temp 0 v = temper
vsensor_offset sensor_offset 0 {sensor_offset_c}
vmonitor_offset monitor_offset 0 {monitor_offset_v}

* the sign of each tester error as the deck applies it, in units of cal_tester_error;
* opposite signs move the ratio of the two readings furthest. A source carries each
* sign, because the control block reads node voltages and not parameters.
.param tester_sign_i0 = 1 tester_sign_i16 = -1
vsign_i0 sign_i0 0 {tester_sign_i0}
vsign_i16 sign_i16 0 {tester_sign_i16}

* the calibration rule, as the tester and the chip carry it out. At 27 C and 1.2 V the
* tester reads the supply current at codes 0 and 16, pd low less pd high, each with its
* error; the class follows from the first reading and the ratio of the two. The chip
* reads the table by class, temperature step and supply step. The pins are moved with
* alter and op only, so a mismatch sample stays one die through the rule.
.control
set num_threads=1

op
let value = v(supply)
set corner_vdd = $&value
let value = v(die_temp)
set corner_temp = $&value
let value = v(die_temp) + v(sensor_offset)
set sensor_temp = $&value
let value = v(supply) + v(monitor_offset)
set monitor_vdd = $&value
let value = v(sign_i0)
set sign_i0 = $&value
let value = v(sign_i16)
set sign_i16 = $&value
let value = @vpd[dc]
set corner_pd = $&value

* production test, pd driven low for the readings and restored afterwards
option temp=27
alter vsup dc = 1.2
foreach code 0 16
  foreach bit 0 1 2 3 4
    let level = 1.2 * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vtrim{$bit} dc = $&level
  end
  alter vpd dc = 0
  op
  let value = -i(vsup)
  set tester_on = $&value
  alter vpd dc = 1.2
  op
  let value = -i(vsup)
  set tester_off_$code = $&value
  set tester_on_$code = $tester_on
end
alter vpd dc = $corner_pd
setplot const
let cal_exact_i0_ua = ($tester_on_0 - $tester_off_0) * 1e6
let cal_exact_i16_ua = ($tester_on_16 - $tester_off_16) * 1e6
let tester_i0_ua = cal_exact_i0_ua * (1 + cal_tester_error * $sign_i0)
let tester_i16_ua = cal_exact_i16_ua * (1 + cal_tester_error * $sign_i16)
echo "tester_i0_ua = $&tester_i0_ua"
echo "tester_i16_ua = $&tester_i16_ua"

* a die outside the training dies by more than the tester error has no row; the
* millionth keeps a training die read with its whole error inside
let least = cal_train_i0_ua[0]
let most = cal_train_i0_ua[1]
if tester_i0_ua lt least * (1 - cal_tester_error - 1e-6) | tester_i0_ua gt most * (1 + cal_tester_error + 1e-6)
  echo "calibration: the code 0 reading, $&tester_i0_ua uA, lies outside the training dies ($&least to $&most uA) by more than the tester error"
  quit 1
end
let least = cal_train_i16_ua[0]
let most = cal_train_i16_ua[1]
if tester_i16_ua lt least * (1 - cal_tester_error - 1e-6) | tester_i16_ua gt most * (1 + cal_tester_error + 1e-6)
  echo "calibration: the code 16 reading, $&tester_i16_ua uA, lies outside the training dies ($&least to $&most uA) by more than the tester error"
  quit 1
end

* class: the code 0 reading gives the group, the ratio of the readings its member
let cal_ratio = tester_i0_ua / tester_i16_ua
let cal_group = floor(length(cal_i0_edges_ua) * mean(tester_i0_ua gt cal_i0_edges_ua) + 0.5)
let cal_first = cal_group * cal_ratio_edge_count
let cal_last = cal_first + cal_ratio_edge_count - 1
let cal_edges = cal_ratio_edges[cal_first, cal_last]
let cal_member = floor(length(cal_edges) * mean(cal_ratio gt cal_edges) + 0.5)
let cal_class = cal_group * (cal_ratio_edge_count + 1) + cal_member

* in operation
option temp=$corner_temp
alter vsup dc = $corner_vdd
let cal_temp_step = floor(length(cal_temp_edges_k) * mean($sensor_temp + 273.15 gt cal_temp_edges_k) + 0.5)
let cal_vdd_step = floor(length(cal_vdd_edges) * mean($monitor_vdd gt cal_vdd_edges) + 0.5)
let cal_cell = (cal_class * (length(cal_temp_edges_k) + 1) + cal_temp_step) * (length(cal_vdd_edges) + 1) + cal_vdd_step
let cal_code = cal_codes[cal_cell]
let cal_knob = cal_knobs[cal_cell]
foreach bit 0 1 2 3 4
  let level = $corner_vdd * (floor(cal_code / 2^$bit) - 2 * floor(cal_code / 2^($bit + 1)))
  alter vtrim{$bit} dc = $&level
end
foreach bit 0 1 2
  let level = $corner_vdd * (floor(cal_knob / 2^$bit) - 2 * floor(cal_knob / 2^($bit + 1)))
  alter vknob{$bit} dc = $&level
end
echo "cal_class = $&cal_class"
echo "cal_code = $&cal_code"
echo "cal_knob = $&cal_knob"
.endc
