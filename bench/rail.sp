* lna_rail alone: rail resistance from vdd_sw to vdd_core at codes 0 and 31
vsw vdd_sw 0 {vdd}
vcore vdd_core 0 1.1
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
xrail vdd_sw vdd_core trim0 trim1 trim2 trim3 trim4 0 lna_rail

.control
set num_threads=1
save v(vdd_sw) v(vdd_core) i(vcore)

* code 0, every switch on
op
let r_code0 = (v(vdd_sw) - v(vdd_core)) / i(vcore)
echo "r_code0_ohm = $&r_code0"
let value = v(vdd_sw)
set high = $&value

* code 31, every segment in
foreach bit 0 1 2 3 4
  alter vtrim{$bit} dc = $high
end
op
let r_code31 = (v(vdd_sw) - v(vdd_core)) / i(vcore)
echo "r_code31_ohm = $&r_code31"
.endc
.end
