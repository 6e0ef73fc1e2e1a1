* blk with a net that its schematic does not have
.subckt blk a b vss
Cw0 a stray 1e-15
.ends blk
