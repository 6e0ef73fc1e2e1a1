* wake: power-down release, stage bias settling and a 2.44 GHz tone
.include netlist/bosinvlna.spice
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

vsup supply 0 {vdd}
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

* the dc value is the released state for the separate op, the pulse starts powered down
vpd pd_drive 0 dc 0 pulse({vdd} 0 50n 200p 200p 1u 2u)

* -50 dBm available, 2 mV peak emf behind 50 ohm
vtone tone 0 dc 0 sin(0 2m 2.44g 600n)
rsrc tone port_in 50
rload port_out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(xfix.xdut.in) v(xfix.xdut.xcore.n1) v(xfix.xdut.sum) v(xfix.xdut.n_out)
save v(xfix.xdut.xsf.gate) v(xfix.xdut.xsf.source) v(xfix.xdut.vdd_sw) v(xfix.rf_out)
save v(supply) i(vsup) v(tone) v(port_out)

* final biases, pd released
op
let sbi1_in = v(xfix.xdut.in)
let sbi1_out = v(xfix.xdut.xcore.n1)
let inv_out = v(xfix.xdut.sum)
let sbi2_out = v(xfix.xdut.n_out)
let sf_gate = v(xfix.xdut.xsf.gate)
let sf_source = v(xfix.xdut.xsf.source)
let vdd_sw = v(xfix.xdut.vdd_sw)
let mixer_gate = v(xfix.rf_out)
wrdata wake_op.txt sbi1_in sbi1_out inv_out sbi2_out sf_gate sf_source vdd_sw mixer_gate

* wake transient, step held for the tone
tran 10p 700n 0 10p
let sbi1_in = v(xfix.xdut.in)
let sbi1_out = v(xfix.xdut.xcore.n1)
let inv_out = v(xfix.xdut.sum)
let sbi2_out = v(xfix.xdut.n_out)
let sf_gate = v(xfix.xdut.xsf.gate)
let sf_source = v(xfix.xdut.xsf.source)
let vdd_sw = v(xfix.xdut.vdd_sw)
let mixer_gate = v(xfix.rf_out)
let supply_v = v(supply)
let supply_i = -i(vsup)
let source_v = v(tone)
let load_v = v(port_out)
wrdata wake_tran.txt sbi1_in sbi1_out inv_out sbi2_out sf_gate sf_source vdd_sw mixer_gate supply_v supply_i source_v load_v
.endc
.end
