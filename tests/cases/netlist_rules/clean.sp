* clean.sp : a cell that keeps every rule
.subckt clean a b vdd vss
R1    a    mid  {1k*rfac}
C1    mid  vss  {10f*cfac}
N1    b    mid  vss  vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
Cwm   mid  vss  {cwire}
Cwd   vdd  vss  {cwire}
.ends clean
