* no_cfac.sp : deliberate rule break for the netlist check
.subckt no_cfac a b vss
R1    a    b    {1k*rfac}
C1    b    vss  10f
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends no_cfac
