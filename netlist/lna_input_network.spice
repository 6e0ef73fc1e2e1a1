.subckt lna_input_network port gate vss
* transformer, q = 10 at 2.44 GHz on both windings
lpri port pri 1.54n
rpri pri vss 2.36
lsec gate sec 30.8n
rsec sec vss 47.2
kin lpri lsec 0.7

* tuning
xcpri port vss cap_cmim w=35u l=35u
xcsec gate vss cap_cmim w=6u l=6u
.ends lna_input_network
