* top level of the test case
.include leaf.sp

.subckt top a b
xleaf a b leaf
.ends top
