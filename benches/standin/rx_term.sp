* ==============================================================================
* rx_term.sp : stand-in 100-ohm termination
* ==============================================================================
* zero_en is not modelled: the lane keeps it low.

.subckt rx_term inp inn vcm zero_en vss
Rtp   inp  vcm  {50*rfac}
Rtn   inn  vcm  {50*rfac}
Cvcm  vcm  vss  {10p*cfac}
Rzero zero_en vss 1meg
.ends rx_term
