* leaf of the test case
.subckt leaf a b
R1 a b 1k
.ends leaf
