.subckt lna_gain_switch out fb knob0 knob1 knob2 vss
* binary rppd segments across rf2, so every step keeps its ratio to rf2 over the corners.
* knob0 is the fine step, about 2 dB at the slow corners, knob1 has twice its conductance
* and knob2 four times. The segment sits on the fb side, so the switch and its holds load
* the summing node only through it.
xrk0 fb k01 vss rppd w=0.5u l=10u b=0
xrk1 fb k11 vss rppd w=0.5u l=5u b=0
xrk2 fb k21 vss rppd w=0.5u l=2.5u b=0

* each switch is coupled at both ends and held at vss, so its gate sees the whole supply
* even at ss and 1.14 V. The coupling caps are kept at 13 by 13 um (about 0.25 pF, 260 ohm
* at 2.44 ghz) because every plate loads out or fb. Two in series stay small against each
* segment and mostly in quadrature with it, so a larger cap moves the steps little and adds
* plate capacitance. The switches are narrow because their junctions load the summing node
* when off. On, a switch adds 15 to 28% to its segment at tt and up to 40% at ss_hot.
* bottom plates (minus, metal5) sit on the lower-impedance side: ca's on the switch, which
* leads to out once the switch is on (off, both plates of ca are one node at 2.44 ghz), and
* cb's on out, the sbi2 output.
xca0 k01 k02 cap_cmim w=13u l=13u
xcb0 k03 out cap_cmim w=13u l=13u
xsw0 k02 knob0 k03 vss sg13_lv_nmos w=1u l=0.13u ng=1
xha0 k02 vss vss rhigh w=0.5u l=18u b=0
xhb0 k03 vss vss rhigh w=0.5u l=18u b=0

xca1 k11 k12 cap_cmim w=13u l=13u
xcb1 k13 out cap_cmim w=13u l=13u
xsw1 k12 knob1 k13 vss sg13_lv_nmos w=1u l=0.13u ng=1
xha1 k12 vss vss rhigh w=0.5u l=18u b=0
xhb1 k13 vss vss rhigh w=0.5u l=18u b=0

xca2 k21 k22 cap_cmim w=13u l=13u
xcb2 k23 out cap_cmim w=13u l=13u
xsw2 k22 knob2 k23 vss sg13_lv_nmos w=2u l=0.13u ng=1
xha2 k22 vss vss rhigh w=0.5u l=18u b=0
xhb2 k23 vss vss rhigh w=0.5u l=18u b=0
.ends lna_gain_switch
