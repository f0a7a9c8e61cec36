* ==============================================================================
* bias.sp : stand-in bias outputs
* ==============================================================================
* iref sinks the bench's 20 uA through 10 k. The other outputs are fixed
* voltages, because no stand-in reads them.

.subckt bias iref nb ngm vcm ib vdd vss
Riref iref vss  10k
Bnb   nb   vss  V = 0.40
Bngm  ngm  vss  V = 0.40
Bvcm  vcm  vss  V = 0.35
Bib   ib   vss  V = 0.40
.ends bias
