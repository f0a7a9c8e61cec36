* ==============================================================================
* rx_term.sp : 100-ohm termination with input short
* ==============================================================================
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt rx_term inp inn vcm zero_en vss

* termination to the common mode
Rtp    inp   vcm   {50*rfac}
Rtn    inn   vcm   {50*rfac}
Cvcm   vcm   vss   {10p*cfac}                                                                            $ holds vcm below 10 MHz, bias node is a diode

* short for offset cal
* The cell has no vdd, so the PMOS gate is driven by an inverter supplied
* from vcm. zero_en high pulls zero_b to vss and the PMOS conducts with the
* full vcm as gate drive. The NMOS alone would see only vdd - vcm.
Nzip   zero_b zero_en vcm   vcm  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static, leakage only
Nzin   zero_b zero_en vss   vss  nmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static, leakage only
Nzsp   inp   zero_b   inn   vcm  pmos_lvt l=20n nfin=64  asej=58752a adej=58752a psej=4352n pdej=4352n   $ about 150 ohm on, 7 fF a pad off
Nzsn   inp   zero_en  inn   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ helps at the fast corners, little pad load

* wire loads
Cwinp  inp    vss  {cwire}
Cwinn  inn    vss  {cwire}
Cwvcm  vcm    vss  {cwire}
Cwzero zero_en vss {cwire}
Cwzb   zero_b vss  {cwire}

.ends rx_term
