.subckt lna_header pd vdd vdd_sw vss
* about 10 ohm on at tt and 12 ohm at ss_cold, so the drop stays under 8 mV up to 0.65 mA
xmp vdd_sw pd vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20

* vdd_sw decap, 4.3 pF even at cap bcs (15 ohm at 2.44 GHz)
xcd1 vdd_sw vss cap_cmim w=40u l=40u
xcd2 vdd_sw vss cap_cmim w=40u l=40u
.ends lna_header
