* mosfet.sp : deliberate rule break for the netlist check
.subckt mosfet a b vss
R1    a    b    {1k*rfac}
M1    b    a    vss  vss  nmos_lvt  l=20n nfin=2
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends mosfet
