* no_nfin.sp : deliberate rule break for the netlist check
.subckt no_nfin a b vss
N1    b    a    vss  vss  nmos_lvt  l=20n asej=918a adej=918a psej=68n pdej=68n
Cwa   a    vss  {cwire}
Cwb   b    vss  {cwire}
.ends no_nfin
