.subckt lna_input_network port gate vss
* transformer, q = 10 at 2.44 GHz on both windings; 50.3 nH resonates the
* sbi1 input and steps 50 ohm up to its 1.4 kohm
lpri port pri 1.916n
rpri pri vss 2.937
lsec gate sec 50.31n
rsec sec vss 77.13
kin lpri lsec 0.7

* tuning
xcpri port vss cap_cmim w=31.93u l=31.93u
.ends lna_input_network
