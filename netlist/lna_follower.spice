.subckt lna_follower in out vdd vss
* cc, 0.6 pF from the sbi2 output; its bottom plate is on in, the driven side, and
* not on the 15 kohm gate
xcc gate in cap_cmim w=20u l=20u

* 20u by 0.13u gave the most available gain from the 2.4 kohm sbi2 output
xm1 vdd gate source vss sg13_lv_nmos w=20u l=0.13u ng=4

* 2.8 kohm, 200 uA at tt, enough for -32 dBm into the 1 kohm output network
xrs source vss vss rppd w=4u l=42u b=0

* gate at 0.92 of vdd, 5 uA at tt and 15 kohm thevenin
xrt vdd gate vss rhigh w=0.5u l=6u b=0
xrb gate vss vss rhigh w=0.5u l=68u b=0

* cout, 0.6 pF to the mixer gate; its bottom plate is on the 270 ohm source
xcout out source cap_cmim w=20u l=20u
.ends lna_follower
