follower with its output network
.include netlist/lna_output_network.spice

* sbi2 output resistance at 2.44 ghz
.param rdrive=2.4k

* main copy, supply current and s22 from the port
vsup vdd 0 dc {vdd} pulse(0 {vdd} 10n 2n 2n 1 2)
vdrv drv 0 dc {vdd/2} pulse(0 {vdd/2} 10n 2n 2n 1 2)
rdrv drv in {rdrive}
xf in out vdd 0 lna_follower
xwout out 0 cparasitic c=10f
xmix mix_d out 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrmix out mix_b 0 rppd w=0.5u l=38u b=0
vmixb mix_b 0 0.5
vmixd mix_d 0 0.6
xnet out port 0 lna_output_network
vport port_s 0 dc 0 ac 1
rport port_s port 50

* divider alone: the inner source node is held at the supply, so the device is off
vdiv vdd_d 0 dc {vdd} pulse(0 {vdd} 10n 2n 2n 1 2)
vhold xfd.source 0 dc {vdd} pulse(0 {vdd} 10n 2n 2n 1 2)
xfd 0 0 vdd_d 0 lna_follower

* forward copy into the 50 ohm port
vaux vdd_a 0 dc {vdd}
vdrvg drv_g 0 dc {vdd/2} ac 1
rdrvg drv_g in_g {rdrive}
xfg in_g out_g vdd_a 0 lna_follower
xwoutg out_g 0 cparasitic c=10f
xmixg mix_dg out_g 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrmixg out_g mix_b 0 rppd w=0.5u l=38u b=0
vmixdg mix_dg 0 0.6
vsense out_g out_gn 0
xnetg out_gn port_g 0 lna_output_network
rportg port_g 0 50

* open-circuit copy, own source load only; the open output plate needs a dc path
vdrvo drv_o 0 dc {vdd/2} ac 1
rdrvo drv_o in_o {rdrive}
xfo in_o out_o vdd_a 0 lna_follower
rfloato out_o 0 1g

* output impedance copy, driven at the inner source node
vdrvz drv_z 0 dc {vdd/2}
rdrvz drv_z in_z {rdrive}
xfz in_z out_z vdd_a 0 lna_follower
rfloatz out_z 0 1g
iout 0 xfz.source dc 0 ac 1

* source impedance seen by the network at the mixer gate
vdrvs drv_s 0 dc {vdd/2}
rdrvs drv_s in_s {rdrive}
xfs in_s out_s vdd_a 0 lna_follower
xwouts out_s 0 cparasitic c=10f
xmixs mix_ds out_s 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xrmixs out_s mix_b 0 rppd w=0.5u l=38u b=0
vmixds mix_ds 0 0.6
irf 0 out_s dc 0 ac 1

.control
set num_threads=1
save v(xf.gate) v(xf.source) v(out) i(vsup) i(vdiv) v(port)
save v(xfo.gate) v(xfo.source) v(xfz.source) v(out_s) v(xfg.gate) v(xfg.source) v(out_g) v(port_g) v(drv_g) i(vsense)

op
let gate = v(xf.gate)
let source = v(xf.source)
let mixer = v(out)
echo "follower_gate_v = $&gate"
echo "follower_source_v = $&source"
echo "mixer_gate_v = $&mixer"

* start-up, then the supply currents over the last 100 ns
tran 0.2n 600n 0 0.5n
linearize i(vsup) i(vdiv) v(xf.source) v(xf.gate)
let last = length(time) - 1
let first = last - 500
let supply = i(vsup)
let divider = i(vdiv)
let source_tran = v(xf.source)
let gate_tran = v(xf.gate)
let id_ua = (mean(divider[first,last]) - mean(supply[first,last])) * 1e6
let div_ua = -mean(divider[first,last]) * 1e6
let source_final = mean(source_tran[first,last])
let gate_final = mean(gate_tran[first,last])
let outside = abs(source_tran - source_final) gt 0.1 * source_final
let settle_ns = vecmax(outside * time) * 1e9 - 10
echo "follower_id_ua = $&id_ua"
echo "divider_ua = $&div_ua"
echo "follower_gate_tran_v = $&gate_final"
echo "follower_settle_ns = $&settle_ns"

* small signal across the band, 2.44 ghz is point 2
ac lin 5 2.40g 2.48g
let gain = mag(v(xfo.source) / v(xfo.gate))
let yout = 1 / v(xfz.source)
let rout = 1 / real(yout)
let zsr = real(v(out_s))
let zsx = imag(v(out_s))
let s22 = 2 * v(port) - 1
let s22_db = db(s22)
let loaded_db = db(v(xfg.source) / v(xfg.gate))
let chain_db = db(v(port_g) / v(xfg.gate))
let drive_db = db(v(port_g) / v(drv_g))
let pin = real(v(out_g)) * real(i(vsense)) + imag(v(out_g)) * imag(i(vsense))
let pout = mag(v(port_g))^2 / 50
let loss_db = 10 * log10(pin / pout)
let g0 = gain[2]
let r0 = rout[2]
let zr0 = zsr[2]
let zx0 = zsx[2]
let s0 = s22_db[2]
let smax = vecmax(s22_db)
let l0 = loaded_db[2]
let ch0 = chain_db[2]
let dr0 = drive_db[2]
let loss0 = loss_db[2]
echo "follower_gain = $&g0"
echo "follower_rout_ohm = $&r0"
echo "source_zr_ohm = $&zr0"
echo "source_zx_ohm = $&zx0"
echo "s22_db = $&s0"
echo "s22_max_db = $&smax"
echo "follower_loaded_db = $&l0"
echo "gate_to_port_db = $&ch0"
echo "drive_to_port_db = $&dr0"
echo "network_loss_db = $&loss0"
.endc
.end
