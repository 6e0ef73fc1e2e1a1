* a block of two nets joined through a resistor, for the wire-load tests
.subckt blk a b vss
xc a n cap_cmim w=1u l=1u
xr n b vss rppd w=1u l=1u b=0
.ends blk
