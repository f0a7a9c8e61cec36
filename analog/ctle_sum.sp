* ==============================================================================
* ctle_sum.sp : summing load, output stage and offset DAC
* ==============================================================================
* Both paths' drains meet on Rs. The sum is ac-coupled (0.8 MHz) into a
* pseudo-differential output stage whose devices are mirrors of nb, so its
* output common mode (vdd - 0.4 mA x Ro) is independent of the summing node
* and the ladder can copy it. The offset DAC works on the output nodes, behind
* the coupling, and steers a PMOS unit into one side and an NMOS unit out of
* the other for every bit, so it adds no common-mode current.
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt ctle_sum sump sumn outp outn os5 os4 os3 os2 os1 os0 nb vdd vss

* ------------------------------------------------------------------------------
* Summing load
* ------------------------------------------------------------------------------

Rsp    vdd   sump  {155*rfac}                                                                         $ 0.2 V drop at 1.28 mA
Rsn    vdd   sumn  {155*rfac}

* PMOS bias of the DAC, a stacked pair
Npr    pb    nb    vss   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ 80 uA from nb
Npd1   pm    pb    vdd   vdd  pmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ 2.5 uA a fin
Npd2   pb    pb    pm    vdd  pmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ stacked with Npd1
Cpb    pb    vss   {500f*cfac}                                                                        $ quiets the DAC gates

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

Ccp    sump  gop   {1p*cfac}                                                                          $ 0.8 MHz with 200 k
Ccn    sumn  gon   {1p*cfac}
Rbp    gop   nb    {200k*rfac}
Rbn    gon   nb    {200k*rfac}
Nop    outn  gop   vss   vss  nmos_lvt l=20n nfin=80  asej=73440a adej=73440a psej=5440n pdej=5440n   $ 0.4 mA, a mirror of nb
Non    outp  gon   vss   vss  nmos_lvt l=20n nfin=80  asej=73440a adej=73440a psej=5440n pdej=5440n   $ as Nop
Rop    vdd   outp  {500*rfac}                                                                         $ 0.2 V drop, the ladder's midpoint copy
Ron    vdd   outn  {500*rfac}

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

Nivp0  osb0  os0   vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn0  osb0  os0   vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic
Nivp1  osb1  os1   vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn1  osb1  os1   vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic
Nivp2  osb2  os2   vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn2  osb2  os2   vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic
Nivp3  osb3  os3   vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn3  osb3  os3   vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic
Nivp4  osb4  os4   vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn4  osb4  os4   vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic
Nivp5  osb5  os5   vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn5  osb5  os5   vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic

* ------------------------------------------------------------------------------
* Offset DAC
* ------------------------------------------------------------------------------
* A unit is 2.5 uA, a stacked 1-fin NMOS pair at nb and a stacked 1-fin PMOS
* pair at pb. os = 1 pulls outn down and pushes outp up. The design aim is
* 4 x 2.5 uA x Ro a code, 5 mV, over +-160 mV. The measured step is in the
* noachian-rx datasheet, section 4.4.

* bit 0, 1 unit
Nn01   nm0   nb    vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ stacked: half of 5 uA a fin
Nn02   dn0   nb    nm0   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ stacked with Nn01
Nna0   outn  os0   dn0   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less
Nnb0   outp  osb0  dn0   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less
Np01   pu0   pb    vdd   vdd  pmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ 2.5 uA a fin, as Npd1
Np02   dp0   pb    pu0   vdd  pmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ stacked with Np01
Npa0   outp  osb0  dp0   vdd  pmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less
Npb0   outn  os0   dp0   vdd  pmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less

* bit 1, 2 units
Nn11   nm1   nb    vss   vss  nmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ 2 units, stacked
Nn12   dn1   nb    nm1   vss  nmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ stacked with Nn11
Nna1   outn  os1   dn1   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less
Nnb1   outp  osb1  dn1   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less
Np11   pu1   pb    vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ 2 units, stacked
Np12   dp1   pb    pu1   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ stacked with Np11
Npa1   outp  osb1  dp1   vdd  pmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less
Npb1   outn  os1   dp1   vdd  pmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ switch, 5 uA a fin or less

* bit 2, 4 units
Nn21   nm2   nb    vss   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ 4 units, stacked
Nn22   dn2   nb    nm2   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ stacked with Nn21
Nna2   outn  os2   dn2   vss  nmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ switch, 5 uA a fin or less
Nnb2   outp  osb2  dn2   vss  nmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ switch, 5 uA a fin or less
Np21   pu2   pb    vdd   vdd  pmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ 4 units, stacked
Np22   dp2   pb    pu2   vdd  pmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ stacked with Np21
Npa2   outp  osb2  dp2   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ switch, 5 uA a fin or less
Npb2   outn  os2   dp2   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ switch, 5 uA a fin or less

* bit 3, 8 units
Nn31   nm3   nb    vss   vss  nmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ 8 units, stacked
Nn32   dn3   nb    nm3   vss  nmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ stacked with Nn31
Nna3   outn  os3   dn3   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ switch, 5 uA a fin or less
Nnb3   outp  osb3  dn3   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ switch, 5 uA a fin or less
Np31   pu3   pb    vdd   vdd  pmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ 8 units, stacked
Np32   dp3   pb    pu3   vdd  pmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ stacked with Np31
Npa3   outp  osb3  dp3   vdd  pmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ switch, 5 uA a fin or less
Npb3   outn  os3   dp3   vdd  pmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ switch, 5 uA a fin or less

* bit 4, 16 units
Nn41   nm4   nb    vss   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ 16 units, stacked
Nn42   dn4   nb    nm4   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ stacked with Nn41
Nna4   outn  os4   dn4   vss  nmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ switch, 5 uA a fin or less
Nnb4   outp  osb4  dn4   vss  nmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ switch, 5 uA a fin or less
Np41   pu4   pb    vdd   vdd  pmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ 16 units, stacked
Np42   dp4   pb    pu4   vdd  pmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ stacked with Np41
Npa4   outp  osb4  dp4   vdd  pmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ switch, 5 uA a fin or less
Npb4   outn  os4   dp4   vdd  pmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ switch, 5 uA a fin or less

* bit 5, 32 units
Nn51   nm5   nb    vss   vss  nmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ 32 units, stacked
Nn52   dn5   nb    nm5   vss  nmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ stacked with Nn51
Nna5   outn  os5   dn5   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ switch, 5 uA a fin or less
Nnb5   outp  osb5  dn5   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ switch, 5 uA a fin or less
Np51   pu5   pb    vdd   vdd  pmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ 32 units, stacked
Np52   dp5   pb    pu5   vdd  pmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ stacked with Np51
Npa5   outp  osb5  dp5   vdd  pmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ switch, 5 uA a fin or less
Npb5   outn  os5   dp5   vdd  pmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ switch, 5 uA a fin or less

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwsump   sump   vss  {cwire}
Cwsumn   sumn   vss  {cwire}
Cwoutp   outp   vss  {cwire}
Cwoutn   outn   vss  {cwire}
Cwos5    os5    vss  {cwire}
Cwos4    os4    vss  {cwire}
Cwos3    os3    vss  {cwire}
Cwos2    os2    vss  {cwire}
Cwos1    os1    vss  {cwire}
Cwos0    os0    vss  {cwire}
Cwnb     nb     vss  {cwire}
Cwvdd    vdd    vss  {cwire}
Cwpb     pb     vss  {cwire}
Cwpm     pm     vss  {cwire}
Cwgop    gop    vss  {cwire}
Cwgon    gon    vss  {cwire}
Cwosb0   osb0   vss  {cwire}
Cwosb1   osb1   vss  {cwire}
Cwosb2   osb2   vss  {cwire}
Cwosb3   osb3   vss  {cwire}
Cwosb4   osb4   vss  {cwire}
Cwosb5   osb5   vss  {cwire}
Cwnm0    nm0    vss  {cwire}
Cwdn0    dn0    vss  {cwire}
Cwpu0    pu0    vss  {cwire}
Cwdp0    dp0    vss  {cwire}
Cwnm1    nm1    vss  {cwire}
Cwdn1    dn1    vss  {cwire}
Cwpu1    pu1    vss  {cwire}
Cwdp1    dp1    vss  {cwire}
Cwnm2    nm2    vss  {cwire}
Cwdn2    dn2    vss  {cwire}
Cwpu2    pu2    vss  {cwire}
Cwdp2    dp2    vss  {cwire}
Cwnm3    nm3    vss  {cwire}
Cwdn3    dn3    vss  {cwire}
Cwpu3    pu3    vss  {cwire}
Cwdp3    dp3    vss  {cwire}
Cwnm4    nm4    vss  {cwire}
Cwdn4    dn4    vss  {cwire}
Cwpu4    pu4    vss  {cwire}
Cwdp4    dp4    vss  {cwire}
Cwnm5    nm5    vss  {cwire}
Cwdn5    dn5    vss  {cwire}
Cwpu5    pu5    vss  {cwire}
Cwdp5    dp5    vss  {cwire}

.ends ctle_sum
