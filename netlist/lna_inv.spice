.subckt lna_inv in out vdd vss
* wl of 0.5 um2 per device holds the trip mismatch
xmp out in vdd vdd sg13_lv_pmos w=7u l=0.18u ng=2
xmn out in vss vss sg13_lv_nmos w=2.8u l=0.18u ng=1
.ends lna_inv
