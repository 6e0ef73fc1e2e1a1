.subckt lna_core in out sum fb1 fb2 vdd_core vss
xcd vdd_core vss cap_cmim w=55u l=55u
xsbi1 in n1 fb1 vdd_core vss lna_sbi rfl=50u
xinv n1 sum vdd_core vss lna_inv
xsbi2 sum out vdd_core vss lna_inv
xrf2 out fb2 vss rhigh w=1u l=3.2u b=0
.ends lna_core
