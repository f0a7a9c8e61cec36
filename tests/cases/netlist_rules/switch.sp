* switch.sp : deliberate rule break for the netlist check
.subckt switch a b vss
R1    a    b    {1k*rfac}
S1    a    b    a    vss  swmodel
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends switch
