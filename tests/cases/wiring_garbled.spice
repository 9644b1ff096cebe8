* block, extracted
.subckt block a b vss
C0 a vss 1.5f
C1 b vss 2..5f
.ends block
