bosinvlna gain of one 2.44 GHz tone against its small-signal gain, at a given setting
.include netlist/bosinvlna.spice
.include bench/fixture.inc

* scripts/calibration.py sets the supply, the pins and the tone's emf
.param code = 0 knob = 0
vsup supply 0 {vdd}
vpd pd_drive 0 0
vtrim0 trim_drive0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim_drive1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim_drive2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim_drive3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim_drive4 0 {vdd * floor(code / 16)}
vknob0 knob_drive0 0 {vdd * (knob - 2 * floor(knob / 2))}
vknob1 knob_drive1 0 {vdd * (floor(knob / 2) - 2 * floor(knob / 4))}
vknob2 knob_drive2 0 {vdd * floor(knob / 4)}
* a small tone for 40 periods, then the tone under test; both gains come from the same
* transient, which reads about 0.1 dB below an ac analysis at this time step
.param small_emf = 2m tone_emf = 15.9m
bsig source 0 v = (time < 40 / 2.44g ? small_emf : tone_emf) * sin(2 * pi * 2.44g * time)
rsource source port_in 50
rload port_out 0 50
xfix port_in port_out pd_drive supply trim_drive0 trim_drive1 trim_drive2 trim_drive3 trim_drive4 knob_drive0 knob_drive1 knob_drive2 0 lna_fixture

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 190 periods: the follower and coupling biases settle with a time constant near 30
* periods after the step, and each gain is read from the last 20 of its level
tran 5p 77.869n 0 5p
let load = v(port_out)
let emf = v(source)
wrdata tone.dat emf load
.endc
.end
