.subckt lna_core in out sum fb1 fb2 vdd vss
xsbi1 in n1 fb1 vdd vss lna_sbi wn=7.2u wp=18u ngn=4 ngp=8 rfl=17u
xinv n1 sum vdd vss lna_inv
xsbi2 sum out fb2 vdd vss lna_sbi wn=2u wp=5u ngn=1 ngp=2 rfl=12u

* wire loads
xwin in vss cparasitic c=5f
xwn1 n1 vss cparasitic c=5f
xwsum sum vss cparasitic c=5f
xwout out vss cparasitic c=5f
.ends lna_core
