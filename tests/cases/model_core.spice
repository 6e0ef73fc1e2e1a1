.subckt lna_core in out sum fb1 fb2 vdd vss
xrs vdd vdd_core vss rsil w=2u l=65u b=0
xsbi1 in n1 fb1 vdd_core vss lna_sbi rfl=30u
xinv n1 sum vdd_core vss lna_inv
xsbi2 sum out vdd_core vss lna_inv
xrf2 out fb2 vss rhigh w=1u l=1.6u b=0
.ends lna_core
