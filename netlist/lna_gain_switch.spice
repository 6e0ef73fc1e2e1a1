.subckt lna_gain_switch out fb low_gain vss
* rhigh like rf2, so the step keeps its ratio over the corners; 0.45 um takes about
* 11 dB off at ff_cold and still leaves 8.6 dB of s21 at ss_cold_hv on code 0
xrk out k1 vss rhigh w=1u l=0.45u b=0

* both switch ends coupled and held at vss, so the gate sees the whole supply even at
* ss and 1.14 V; 1 pF is 65 ohm at 2.44 ghz
xca k1 k2 cap_cmim w=26u l=26u
xcb k3 fb cap_cmim w=26u l=26u
xsw k2 low_gain k3 vss sg13_lv_nmos w=10u l=0.13u ng=2
xha k2 vss vss rhigh w=0.5u l=18u b=0
xhb k3 vss vss rhigh w=0.5u l=18u b=0
.ends lna_gain_switch
