* loop gain of the SBI1 and SBI2 feedback ties by voltage and current injection
.include bench/fixture.inc
.include bench/calibration.inc
.include bench/trim.inc

* bosinvlna with both ties brought out, kept line for line as its source (checked by the post);
* the knob segments return through fb2, so the probe opens them with rf2
.subckt lna_open rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss in fb1 sum fb2
xhead pd vdd vdd_sw vss lna_header
xrail vdd_sw vdd_core trim0 trim1 trim2 trim3 trim4 vss lna_rail
xcore rf_in in n_out sum fb1 fb2 vdd_core vss vss lna_core
xstep n_out fb2 knob0 knob1 knob2 vss lna_gain_switch
xsf n_out rf_out vdd_sw vss lna_follower
.ends lna_open

* lna_fixture around lna_open, also checked by the post
.subckt loop_fixture port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 vss in fb1 sum fb2
xin port_in rf_in vss lna_input_network
xdut rf_in rf_out pd trim0 trim1 trim2 trim3 trim4 knob0 knob1 knob2 vdd vss in fb1 sum fb2 lna_open
* the ports' routing outside the macro
xwrf rf_in vss cparasitic c=10f
xwout rf_out vss cparasitic c=10f
rgrid supply vdd 2
rpd pd_drive pd 500
rtrim0 trim_drive0 trim0 500
rtrim1 trim_drive1 trim1 500
rtrim2 trim_drive2 trim2 500
rtrim3 trim_drive3 trim3 500
rtrim4 trim_drive4 trim4 500
rknob0 knob_drive0 knob0 500
rknob1 knob_drive1 knob1 500
rknob2 knob_drive2 knob2 500
xmix mix_d rf_out vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xrmix rf_out mix_bias vss rppd w=0.5u l=38u b=0
vmixb mix_bias vss 0.5
vmixd mix_d vss 0.6
xout rf_out port_out vss lna_output_network
.ends loop_fixture

vsup supply 0 {vdd}
vpd pd_drive 0 0
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 in1 ret1 in2 ret2 loop_fixture
rsrc port_in 0 50
rload port_out 0 50

* the series probe sets v(in) - v(ret) and the shunt probe pushes current into in
vinj1 in1 ret1 dc 0 ac 0
iinj1 0 in1 dc 0 ac 0
vinj2 in2 ret2 dc 0 ac 0
iinj2 0 in2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xfix.rf_out) v(in1) v(ret1) v(in2) v(ret2) i(vinj1) i(vinj2)

op
let mixer_gate_v = v(xfix.rf_out)
print mixer_gate_v

* every knob setting, at the rule's code
foreach knob 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    let level = $corner_vdd * (floor($knob / 2^$bit) - 2 * floor($knob / 2^($bit + 1)))
    alter vknob{$bit} dc = $&level
  end

  alter vinj1 ac = 1
  ac dec 40 1k 100g
  let forward = v(in1)
  let returned = v(ret1)
  wrdata loop_knob{$knob}_fb1_voltage.dat forward returned
  alter vinj1 ac = 0

  alter iinj1 ac = 1
  ac dec 40 1k 100g
  let probe_current = i(vinj1)
  wrdata loop_knob{$knob}_fb1_current.dat probe_current
  alter iinj1 ac = 0

  alter vinj2 ac = 1
  ac dec 40 1k 100g
  let forward = v(in2)
  let returned = v(ret2)
  wrdata loop_knob{$knob}_fb2_voltage.dat forward returned
  alter vinj2 ac = 0

  alter iinj2 ac = 1
  ac dec 40 1k 100g
  let probe_current = i(vinj2)
  wrdata loop_knob{$knob}_fb2_current.dat probe_current
  alter iinj2 ac = 0
end
.endc
.end
