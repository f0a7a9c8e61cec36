* ==============================================================================
* clk_buf.sp : stand-in clock buffer, about 12 ps
* ==============================================================================

.subckt clk_buf ck ckc ckd vdd vss
Bsq   a    vss  V = 0.5 * v(vdd, vss) * (1 + tanh((v(ck, vss) - 0.5*v(vdd, vss)) / 0.03))
Rd    a    b    1k
Cd    b    vss  5f
Eckc  ckc  vss  b    vss  1
Eckd  ckd  vss  b    vss  1
Cck   ck   vss  5f
.ends clk_buf
