* ==============================================================================
* rx_term.sp : 100-ohm termination and offset-cal zero
* ==============================================================================
* The pads stay terminated in every mode. The CTLE inputs (outp, outn) follow
* the pads through two series switches. In offset cal (zero_en high) the
* switches open and a short holds the CTLE inputs at vcm, so a module still
* sending data moves the ADC input by well under 1 mV. An off switch passes
* about 0.1 aF a fin, so the leak is its subthreshold current into the short.
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt rx_term inp inn outp outn vcm zero_en vss

* termination to the common mode
Rtp    inp   vcm   {50*rfac}
Rtn    inn   vcm   {50*rfac}
Cvcm   vcm   vss   {10p*cfac}                                                                            $ holds vcm below 10 MHz, bias node is a diode

* series switches, pads to CTLE inputs
* A PMOS gated by zero_en itself has the full vcm (0.54 to 0.56 V) of gate
* drive in mission mode. An NMOS would see only vdd - vcm.
Nsp    outp  zero_en inp  vcm  pmos_lvt l=20n nfin=64  asej=58752a  adej=58752a  psej=4352n pdej=4352n  $ 165 to 210 ohm on, pole near 70 GHz, 0.12 fF a fin at the pad
Nsn    outn  zero_en inn  vcm  pmos_lvt l=20n nfin=64  asej=58752a  adej=58752a  psej=4352n pdej=4352n  $ as Nsp

* zero at the CTLE inputs
* The cell has no vdd, so the short's gates come from an inverter supplied
* from vcm: zero_en high pulls zero_b to vss and the PMOS conducts with the
* full vcm as gate drive; zero_en low leaves it off with no gate drive.
Nzip   zero_b zero_en vcm   vcm  pmos_lvt l=20n nfin=2   asej=1836a   adej=1836a   psej=136n  pdej=136n   $ static, leakage only
Nzin   zero_b zero_en vss   vss  nmos_lvt l=20n nfin=2   asej=1836a   adej=1836a   psej=136n  pdej=136n   $ static, leakage only
Nzs    outp  zero_b  outn  vcm  pmos_lvt l=20n nfin=64  asej=58752a  adej=58752a  psej=4352n pdej=4352n  $ 165 to 210 ohm on, behind the switches' pole
Nzhp   outp  zero_b  vcm   vcm  pmos_lvt l=20n nfin=8   asej=7344a   adej=7344a   psej=544n  pdej=544n   $ holds the common mode, dc only
Nzhn   outn  zero_b  vcm   vcm  pmos_lvt l=20n nfin=8   asej=7344a   adej=7344a   psej=544n  pdej=544n   $ as Nzhp

* wire loads
Cwinp  inp    vss  {cwire}
Cwinn  inn    vss  {cwire}
Cwoutp outp   vss  {cwire}
Cwoutn outn   vss  {cwire}
Cwvcm  vcm    vss  {cwire}
Cwzero zero_en vss {cwire}
Cwzb   zero_b vss  {cwire}

.ends rx_term
