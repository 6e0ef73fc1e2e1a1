.subckt lna_sbi in out fb vdd vss sub wn=7.2u wp=18u ngn=4 ngp=8 rfl=8u
* shared inverter length, 85 mV of overdrive left at ss_cold on the bare inverter (sbichar record)
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.18u ng={ngp}
xmn out in vss sub sg13_lv_nmos w={wn} l=0.18u ng={ngn}
* feedback resistor, 260 ohm/sq rppd
xrf out fb sub rppd w=1u l={rfl} b=0
.ends lna_sbi
