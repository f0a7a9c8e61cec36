* wrong_junction.sp : deliberate rule break for the netlist check
.subckt wrong_junction a b vdd vss
N1    b    a    vss  vss  nmos_lvt  l=20n nfin=8  asej=3672a adej=7344a psej=544n pdej=544n
N2    b    a    vdd  vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=139n pdej=136n
N3    b    a    vss  vss  nmos_lvt  l=20n nfin=4  asej=3.672e-15 adej=3672a psej=272n pdej=0.27u
N4    b    a    vdd  vdd  pmos_lvt  l=20n nfin=1  asej=918a adej=918x psej=68n pdej=68n
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
Cwd   vdd  vss  {cwire}
.ends wrong_junction
