* blk as an extraction would give it: a floating piece between a and b
.subckt blk a b vss
X0 n a cap_cmim l=1u w=1u
X1 n b vss rppd l=1u w=1u
Cw0 a n 2e-15
Cw1 a net_3_1 1e-15
Cw2 b net_3_1 1e-15
Cw3 net_3_1 vss 2e-15
Cw4 A B 0.5e-15
Rfloat0 net_3_1 0 1e15
.ends blk
