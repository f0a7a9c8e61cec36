* vcvs.sp : deliberate rule break for the netlist check
.subckt vcvs a b vss
R1    a    b    {1k*rfac}
E1    b    vss  a    vss  2
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends vcvs
