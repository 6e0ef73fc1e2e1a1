* compression of the whole lna, a 2.44 GHz tone at -60 dBm available, then from -40 to -10 dBm in 1 dB steps
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
vpd pd_drive 0 0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

* emf peak for -60 dBm into 50 ohm is 0.632 mV. The -60 dBm step lasts 50 periods and gives the
* small-signal gain. Every later step lasts 150 periods, because the follower and mixer gate bias
* move with the level and settle with a time constant of about 30 periods. The post compares the
* last two 20-period windows of each step. Each change falls on a zero crossing of the tone.
benv env 0 v = 0.632456 * pow(10, (u(time * 2.44e9 - 50) * (20 + min(floor(max(time * 2.44e9 - 50, 0) / 150), 30)) - 60) / 20)
bsrc src 0 v = v(env) * sin(2 * pi * 2.44e9 * time)
rsrc src port_in 50
rload port_out 0 50

* follower channel current from a replica held at its terminal voltages, because device names are
* not kept in a sign-off run. The post checks that it is sized as the follower nmos.
erd replica_vdd 0 xfix.xdut.vdd_sw 0 1
erg replica_g 0 xfix.xdut.xsf.gate 0 1
ers replica_s 0 xfix.xdut.xsf.source 0 1
xreplica replica_vdd replica_g replica_s 0 sg13_lv_nmos w=20u l=0.13u ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xfix.rf_out) v(env) v(src) v(port_out) v(xfix.xdut.n_out) @n.xreplica.nsg13_lv_nmos[ids]

op
let mixer_gate_v = v(xfix.rf_out)
print mixer_gate_v

* 4700 periods
tran 5p 1926.230n 0 5p
let envelope = v(env)
let source = v(src)
let load = v(port_out)
let sbi2_out = v(xfix.xdut.n_out)
let follower_id = @n.xreplica.nsg13_lv_nmos[ids]
wrdata compression.dat envelope source load sbi2_out follower_id
.endc
.end
