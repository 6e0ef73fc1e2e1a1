.subckt lna_core in out sum fb1 fb2 vdd_core vss
* 4.5 pF, 14 ohm at 2.44 ghz; the rail resistance is lna_rail's trim code
xcd vdd_core vss cap_cmim w=55u l=55u

* sbi1 wide enough that the rail drop and not the thresholds sets its current;
* 50 um of rppd raises its loop gain at the slow corners
xsbi1 in n1 fb1 vdd_core vss lna_sbi wn=12u wp=30u ngn=4 ngp=10 rfl=50u

* cherry-hooper pair on the same rail, so the trip points track sbi1;
* inv at 0.87 of the sbi1 width carries the slow-corner gain into rf2
xinv n1 sum vdd_core vss lna_inv wn=10.4u wp=26u ngn=4 ngp=8
xsbi2 sum out vdd_core vss lna_inv wn=8u wp=20u ngn=2 ngp=4
* 7.4 kohm of rppd, sized at ss_cold on code 0 with the knob's off load on the
* summing node; the fast corners are held by the rail code and the knob
xrf2 out fb2 vss rppd w=0.5u l=14u b=0
.ends lna_core
