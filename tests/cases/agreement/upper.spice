.subckt upper a b
Xl a b leaf
.ends upper
