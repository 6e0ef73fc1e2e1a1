.subckt lna_output_network source port vss
* dc block, keeps the mixer gate at its own bias
xcb source pri cap_cmim w=25.8u l=25.8u

* tuned for about 234 - j109 ohm at source, the follower seen through cout
xcp pri vss cap_cmim w=9u l=9u

* transformer, series r gives q = 10 at 2.44 ghz
l1 pri pri_r 10n
r1 pri_r vss 15.33
l2 port sec_r 1.33n
r2 sec_r vss 2.039
k12 l1 l2 0.8
xcs port vss cap_cmim w=34.9u l=34.9u
.ends lna_output_network
