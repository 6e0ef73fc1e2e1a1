.subckt lna_core rf in out sum fb1 fb2 vdd_core vss sub
* input coupling, 0.6 pF, sets the sbi1 bias free of the source; its bottom plate is on
* rf, where the input network's tuning takes the plate's capacitance
xcin in rf cap_cmim w=20u l=20u

* 4.5 pF, 14 ohm at 2.44 ghz; the rail resistance is lna_rail's trim code
xcd vdd_core vss cap_cmim w=55u l=55u

* one unit finger for the three inverters, so that their trip points track. 1.1 um nmos
* and 2.75 um pmos: the narrow finger draws 4 to 6% less than the former 3 to 5 um fingers at
* the same width, so the fingers are 10% wider to keep the tester readings of the dies that the
* table was trained on.
* sub is the substrate tap of the guard rings, apart from vss

* sbi1 wide enough that the rail drop and not the thresholds sets its current;
* 50 um of rppd raises its loop gain at the slow corners
xsbi1 in n1 fb1 vdd_core vss sub lna_sbi wn=13.2u wp=33u ngn=12 ngp=12 rfl=50u

* cherry-hooper pair on the same rail, so the trip points track sbi1;
* inv at 0.83 of the sbi1 width carries the slow-corner gain into rf2
xinv n1 sum vdd_core vss sub lna_inv wn=11u wp=27.5u ngn=10 ngp=10
xsbi2 sum out vdd_core vss sub lna_inv wn=8.8u wp=22u ngn=8 ngp=8
* 7.4 kohm of rppd, sized at ss_cold on code 0 with the knob's off load on the
* summing node; the fast corners are held by the rail code and the knob
xrf2 out fb2 sub rppd w=0.5u l=14u b=0
.ends lna_core
