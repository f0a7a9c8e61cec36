* ==============================================================================
* rx_pad.sp : stand-in pad capacitance
* ==============================================================================

.subckt rx_pad pad vss
Cpad  pad  vss  {150f*cfac}
.ends rx_pad
