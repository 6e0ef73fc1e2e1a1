.subckt lna_rail vdd_sw vdd_core trim0 trim1 trim2 trim3 trim4 vss
* binary rsil ladder, about 39 ohm a code at tt; a high pin opens its
* switch and keeps the segment in, so code 0 is the switches alone
xr0 vdd_sw t1 vss rsil w=2u l=10u b=0
xr1 t1 t2 vss rsil w=2u l=20u b=0
xr2 t2 t3 vss rsil w=2u l=40u b=0
xr3 t3 t4 vss rsil w=2u l=80u b=0
xr4 t4 vdd_core vss rsil w=2u l=160u b=0

* 240 um at the least length, 8 to 10 ohm on with the gate at vss; the well sits on
* vdd_sw, above every ladder node
xs0 t1 trim0 vdd_sw vdd_sw sg13_lv_pmos w=240u l=0.13u ng=24
xs1 t2 trim1 t1 vdd_sw sg13_lv_pmos w=240u l=0.13u ng=24
xs2 t3 trim2 t2 vdd_sw sg13_lv_pmos w=240u l=0.13u ng=24
xs3 t4 trim3 t3 vdd_sw sg13_lv_pmos w=240u l=0.13u ng=24
xs4 vdd_core trim4 t4 vdd_sw sg13_lv_pmos w=240u l=0.13u ng=24
.ends lna_rail
