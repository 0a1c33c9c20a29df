small test bench
.include ../circuits/leaf.sp
.include ../circuits/top.sp
.include parts.sp

.param vref=0.5 iload=100u
.param code=3 range={vref >= 0.6 ? 1 : 0}

XDUT a b top
.model logic d_cosim simulation="$ROOT/build/cosim/logic.so"
.end
