* xspice.sp : deliberate rule break for the netlist check
.subckt xspice a b vss
R1    a    b    {1k*rfac}
A1    a    b    inverter
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends xspice
