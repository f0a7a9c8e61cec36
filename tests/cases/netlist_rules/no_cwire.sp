* no_cwire.sp : deliberate rule break for the netlist check
.subckt no_cwire a b vss
R1    a    mid  {1k*rfac}
R2    mid  b    {1k*rfac}
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends no_cwire
