.subckt leaf a b
R1 a b 2k
.ends leaf
