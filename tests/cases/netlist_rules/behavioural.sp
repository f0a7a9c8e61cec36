* behavioural.sp : deliberate rule break for the netlist check
.subckt behavioural a b vss
R1    a    b    {1k*rfac}
B1    b    vss  v=v(a)*2
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends behavioural
