* ==============================================================================
* rx_pad.sp : receive pad capacitance
* ==============================================================================

.subckt rx_pad pad vss

Cpad  pad  vss  {150f*cfac}

* wire loads
Cwpad pad  vss  {cwire}

.ends rx_pad
