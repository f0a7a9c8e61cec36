* no_rfac.sp : deliberate rule break for the netlist check
.subckt no_rfac a b vss
R1    a    b    1k
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends no_rfac
