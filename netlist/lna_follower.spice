.subckt lna_follower in out vdd vss
* 20u by 0.13u gave the most available gain from the 2.4 kohm sbi2 output
xm1 vdd in out vss sg13_lv_nmos w=20u l=0.13u ng=4

* 2.8 kohm, 200 uA at tt, enough for -32 dBm into the 1 kohm output network
xrs out vss vss rppd w=4u l=42u b=0

* gate at 0.92 of vdd, 5 uA at tt and 15 kohm thevenin
xrt vdd in vss rhigh w=0.5u l=6u b=0
xrb in vss vss rhigh w=0.5u l=68u b=0
.ends lna_follower
