* no_junction.sp : deliberate rule break for the netlist check
.subckt no_junction a b vdd vss
N1    b    a    vss  vss  nmos_lvt  l=20n nfin=2
N2    b    a    vdd  vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
Cwd   vdd  vss  {cwire}
.ends no_junction
