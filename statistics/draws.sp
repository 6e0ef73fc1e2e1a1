bosinvlna global and mismatch draws of one seed
* the global parameters as node voltages, and twin devices whose split is their mismatch
vnmos nmos_ctl 0 {sg13g2_lv_nmos_ctl}
vpmos pmos_ctl 0 {sg13g2_lv_pmos_ctl}
vrppd rppd_sheet 0 {rsh_rppd}
vrsil rsil_sheet 0 {rsh_rsil}
vrhigh rhigh_sheet 0 {rsh_rhigh}
vcmim cmim_area 0 {cap_carea * 1e15}

vdd supply 0 1.2
vgate gate 0 0.6
vn1 supply n1 0
xn1 n1 gate 0 0 sg13_lv_nmos w=3u l=0.18u
vn2 supply n2 0
xn2 n2 gate 0 0 sg13_lv_nmos w=3u l=0.18u
vr1 supply r1 0
xr1 r1 0 0 rppd w=0.5u l=14u
vr2 supply r2 0
xr2 r2 0 0 rppd w=0.5u l=14u

.control
set num_threads=1
op
let nmos_split_pct = 200 * (i(vn1) - i(vn2)) / (i(vn1) + i(vn2))
let rppd_split_pct = 200 * (i(vr2) - i(vr1)) / (i(vr1) + i(vr2))
echo "nmos_ctl = $&v(nmos_ctl)"
echo "pmos_ctl = $&v(pmos_ctl)"
echo "rppd_sheet_ohm = $&v(rppd_sheet)"
echo "rsil_sheet_ohm = $&v(rsil_sheet)"
echo "rhigh_sheet_ohm = $&v(rhigh_sheet)"
echo "cmim_ff_um2 = $&v(cmim_area)"
echo "nmos_split_pct = $&nmos_split_pct"
echo "rppd_split_pct = $&rppd_split_pct"
.endc
.end
