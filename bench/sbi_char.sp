sbi characterisation over length and on a resistor-fed rail
.param lsbi=0.18u wn=2u ratio=2.5
vdd vdd 0 {vdd}
xmp out out vdd vdd sg13_lv_pmos w={ratio*wn} l={lsbi} ng=2
xmn out out 0 0 sg13_lv_nmos w={wn} l={lsbi} ng=2

* shunt-feedback stage
.subckt sbi_stage in out rail wn=6.95u ng=4 rfl=17u
xmp out in rail rail sg13_lv_pmos w={2.5*wn} l=0.18u ng={2*ng}
xmn out in 0 0 sg13_lv_nmos w={wn} l=0.18u ng={ng}
xrf out in 0 rppd w=1u l={rfl} b=0
.ends sbi_stage

* next inverter
* its output is held at ac ground, as the low input impedance of the following
* sbi holds it in the core, so the load on the stage is the gate alone
.subckt inv_load in rail wn=6.95u ng=4
xmp out in rail rail sg13_lv_pmos w={2.5*wn} l=0.18u ng={2*ng}
xmn out in 0 0 sg13_lv_nmos w={wn} l=0.18u ng={ng}
cout out 0 1
.ends inv_load

.param wbare=6.95u wrail={3*wbare} rfl=17u lrsil=154u lrppd=3.86u

* ac drive
* the 1 F couplings leave every stage at its own bias point
vsrc src 0 dc 0 ac 1

* bare stage into an identical inverter
vbare_rs1 vdd bare_rail 0
vbare_rs2 vdd bare_rail2 0
cbare src bare_in 1
xbare_s1 bare_in bare_out bare_rail sbi_stage wn={wbare} ng=4 rfl={rfl}
xbare_s2 bare_out bare_rail2 inv_load wn={wbare} ng=4

* rsil-fed stages, each on its own rail
xrsil_rs1 vdd rsil_rail 0 rsil w=1u l={lrsil} b=0
xrsil_rs2 vdd rsil_rail2 0 rsil w=1u l={lrsil} b=0
xrsil_cd1 rsil_rail 0 cap_cmim w=60u l=60u
xrsil_cd2 rsil_rail2 0 cap_cmim w=60u l=60u
crsil src rsil_in 1
xrsil_s1 rsil_in rsil_out rsil_rail sbi_stage wn={wrail} ng=12 rfl={rfl}
xrsil_s2 rsil_out rsil_rail2 inv_load wn={wrail} ng=12

* rppd-fed stages
xrppd_rs1 vdd rppd_rail 0 rppd w=1u l={lrppd} b=0
xrppd_rs2 vdd rppd_rail2 0 rppd w=1u l={lrppd} b=0
xrppd_cd1 rppd_rail 0 cap_cmim w=60u l=60u
xrppd_cd2 rppd_rail2 0 cap_cmim w=60u l=60u
crppd src rppd_in 1
xrppd_s1 rppd_in rppd_out rppd_rail sbi_stage wn={wrail} ng=12 rfl={rfl}
xrppd_s2 rppd_out rppd_rail2 inv_load wn={wrail} ng=12

* decap alone
vdecap decap 0 dc 0 ac 1
xdecap decap 0 cap_cmim w=60u l=60u

.control
set num_threads=1
foreach tag 130 150 180 200 250 300 400 500
  let lnow = $tag * 1e-9
  alterparam lsbi = $&lnow
  reset
  op
  let gm = @n.xmn.nsg13_lv_nmos[gm] + @n.xmp.nsg13_lv_pmos[gm]
  let cgg = @n.xmn.nsg13_lv_nmos[cgg] + @n.xmp.nsg13_lv_pmos[cgg]
  let ft_ghz = gm / (2 * pi * cgg) / 1e9
  let id_ua = @n.xmn.nsg13_lv_nmos[ids] * 1e6
  let vovn_mv = @n.xmn.nsg13_lv_nmos[vgt] * 1000
  let vovp_mv = @n.xmp.nsg13_lv_pmos[vgt] * 1000
  let gm_ms = gm * 1000
  let trip = v(out)
  echo "l{$tag}_trip_v = $&trip"
  echo "l{$tag}_id_ua = $&id_ua"
  echo "l{$tag}_gm_ms = $&gm_ms"
  echo "l{$tag}_ft_ghz = $&ft_ghz"
  echo "l{$tag}_vovn_mv = $&vovn_mv"
  echo "l{$tag}_vovp_mv = $&vovp_mv"
end

ac lin 1 2.44g 2.44g
let cdecap = abs(imag(i(vdecap))) / (2 * pi * frequency)
let zdecap = 1 / mag(i(vdecap))
let cdecap_pf = cdecap * 1e12
echo "decap_pf = $&cdecap_pf"
echo "decap_z_ohm = $&zdecap"
set cdecap = $&cdecap
foreach kind bare rsil rppd
  let gain = db(v({$kind}_out) / v(src))
  echo "{$kind}_gain_db = $&gain"
end

op
foreach kind bare rsil rppd
  let id = @n.x{$kind}_s1.xmn.nsg13_lv_nmos[ids]
  let gm = @n.x{$kind}_s1.xmn.nsg13_lv_nmos[gm] + @n.x{$kind}_s1.xmp.nsg13_lv_pmos[gm]
  let cgg = @n.x{$kind}_s1.xmn.nsg13_lv_nmos[cgg] + @n.x{$kind}_s1.xmp.nsg13_lv_pmos[cgg]
  let id_ua = id * 1e6
  let gm_ms = gm * 1000
  let ft_ghz = gm / (2 * pi * cgg) / 1e9
  let vovn_mv = @n.x{$kind}_s1.xmn.nsg13_lv_nmos[vgt] * 1000
  let rail = v({$kind}_rail)
  echo "{$kind}_id_ua = $&id_ua"
  echo "{$kind}_gm_ms = $&gm_ms"
  echo "{$kind}_ft_ghz = $&ft_ghz"
  echo "{$kind}_vovn_mv = $&vovn_mv"
  echo "{$kind}_rail_v = $&rail"
end
foreach kind rsil rppd
  let rs = (v(vdd) - v({$kind}_rail)) / @n.x{$kind}_s1.xmn.nsg13_lv_nmos[ids]
  let tau_ns = rs * $cdecap * 1e9
  echo "{$kind}_rs_ohm = $&rs"
  echo "{$kind}_tau_ns = $&tau_ns"
end
.endc
.end
