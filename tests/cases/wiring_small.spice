* block, extracted
.subckt block a b vss
X1 a b vss cap_cmim w=2u l=2u
C0 a vss 1.5f
C1 vss a 2.5e-15
Cw2 b a 0.25f
C3 a b 7.5e-16 ; the same pair, nodes turned
Cbig b vss
+ 10f
R1 a b 100
Rfloat0 a 0 1e15
.ends block
