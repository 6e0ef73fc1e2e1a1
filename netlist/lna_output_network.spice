.subckt lna_output_network source port vss
* dc block, keeps the mixer gate at its own bias
xcb source pri cap_cmim w=25.8u l=25.8u

* about 1 kohm at the follower source through cout, so the
* compression-point swing needs less follower current
xcp pri vss cap_cmim w=7u l=7u

* transformer, series r gives q = 10 at 2.44 ghz
l1 pri pri_r 27.66n
r1 pri_r vss 42.4
l2 port sec_r 1.33n
r2 sec_r vss 2.039
k12 l1 l2 0.8
xcs port vss cap_cmim w=23.2u l=23.2u
.ends lna_output_network
