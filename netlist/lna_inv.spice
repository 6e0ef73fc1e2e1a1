.subckt lna_inv in out vdd vss sub wn=5.6u wp=14u ngn=2 ngp=4
* shared inverter length, wp/wn = 2.5 as in the sbi
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.18u ng={ngp}
xmn out in vss sub sg13_lv_nmos w={wn} l=0.18u ng={ngn}
.ends lna_inv
