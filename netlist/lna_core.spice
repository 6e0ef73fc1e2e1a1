.subckt lna_core in out sum fb1 fb2 vdd vss
* 230 ohm of rsil sets the core current, and its +3100 ppm/K lowers it in the cold
xrs vdd vdd_core vss rsil w=2u l=65u b=0
* 4.5 pF, 14 ohm at 2.44 ghz and 1 ns with rs
xcd vdd_core vss cap_cmim w=55u l=55u

* sbi1, wider than the first cut so the rail drop and not the thresholds sets its
* current; 30 um of rppd lifts its input resistance to about 1.4 kohm
xsbi1 in n1 fb1 vdd_core vss lna_sbi wn=12u wp=30u ngn=4 ngp=10 rfl=30u

* cherry-hooper pair on the same rail, so the trip points track sbi1
xinv n1 sum vdd_core vss lna_inv wn=5.2u wp=13u ngn=2 ngp=4
xsbi2 sum out vdd_core vss lna_inv wn=8u wp=20u ngn=2 ngp=4
* 2.3 kohm; rhigh rises 45% at ss_cold and falls 35% at ff_hot, against gm,
* and a longer one swings sbi2 past its compression point at ff_hot
xrf2 out fb2 vss rhigh w=1u l=1.6u b=0
.ends lna_core
