.subckt lna_core rf in out sum fb1 fb2 vdd_core vss sub
xcin in rf cap_cmim w=20u l=20u
xcd vdd_core vss cap_cmim w=55u l=55u
xsbi1 in n1 fb1 vdd_core vss sub lna_sbi rfl=50u
xinv n1 sum vdd_core vss sub lna_inv
xsbi2 sum out vdd_core vss sub lna_inv
xrf2 out fb2 sub rhigh w=1u l=3.2u b=0
.ends lna_core
