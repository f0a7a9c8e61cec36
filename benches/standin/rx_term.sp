* ==============================================================================
* rx_term.sp : stand-in 100-ohm termination
* ==============================================================================
* zero_en is not modelled: the lane keeps it low, and the CTLE inputs follow
* the pads through 1 milliohm.

.subckt rx_term inp inn outp outn vcm zero_en vss
Rtp   inp  vcm  {50*rfac}
Rtn   inn  vcm  {50*rfac}
Rsp   inp  outp 1m
Rsn   inn  outn 1m
Cvcm  vcm  vss  {10p*cfac}
Rzero zero_en vss 1meg
.ends rx_term
