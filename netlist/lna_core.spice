.subckt lna_core in out sum fb1 fb2 vdd vss
* core rail, the drop across rs sets the inverter current
xrs vdd vdd_core vss rsil w=2u l=200u b=0
xcd vdd_core vss cap_cmim w=40u l=40u

* sbi1, then the cherry-hooper pair
xsbi1 in n1 fb1 vdd_core vss lna_sbi wn=14u wp=35u ngn=4 ngp=8 rfl=17u
xinv n1 sum vdd_core vss lna_inv wn=5.6u wp=14u ngn=2 ngp=4
xsbi2 sum out vdd_core vss lna_inv wn=4.2u wp=10.5u ngn=2 ngp=4
xrf2 out fb2 vss rhigh w=1u l=3u b=0
.ends lna_core
