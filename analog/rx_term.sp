* ==============================================================================
* rx_term.sp : 100-ohm termination with input short
* ==============================================================================

.subckt rx_term inp inn vcm zero_en vss

* termination to the common mode
Rtp    inp   vcm   {50*rfac}
Rtn    inn   vcm   {50*rfac}
Cvcm   vcm   vss   {10p*cfac}                                   $ holds vcm below 10 MHz, bias node is a diode

* short for offset cal
* The cell has no vdd, so the PMOS gate is driven by an inverter supplied
* from vcm. zero_en high pulls zero_b to vss and the PMOS conducts with the
* full vcm as gate drive. The NMOS alone would see only vdd - vcm.
Nzip   zero_b zero_en vcm   vcm  pmos_lvt l=20n nfin=2          $ static, leakage only
Nzin   zero_b zero_en vss   vss  nmos_lvt l=20n nfin=2          $ static, leakage only
Nzsp   inp   zero_b   inn   vcm  pmos_lvt l=20n nfin=64         $ about 150 ohm on, 5 fF a pad off
Nzsn   inp   zero_en  inn   vss  nmos_lvt l=20n nfin=16         $ helps at the fast corners, little pad load

* wire loads
Cwinp  inp    vss  {cwire}
Cwinn  inn    vss  {cwire}
Cwvcm  vcm    vss  {cwire}
Cwzero zero_en vss {cwire}
Cwzb   zero_b vss  {cwire}

.ends rx_term
