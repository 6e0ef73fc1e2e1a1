sbi characterisation over length
.param lsbi=0.18u wn=2u ratio=2.5
vdd vdd 0 {vdd}
xmp out out vdd vdd sg13_lv_pmos w={ratio*wn} l={lsbi} ng=2
xmn out out 0 0 sg13_lv_nmos w={wn} l={lsbi} ng=2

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
.endc
.end
