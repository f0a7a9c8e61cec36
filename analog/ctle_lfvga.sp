* ==============================================================================
* ctle_lfvga.sp : low-pass path transconductor, 16 gain codes
* ==============================================================================
* Pseudo-differential units of 4 fins share one pair of gates, ac-coupled from
* the filter and biased as mirrors of nb. Half a unit always drives the summing
* node and lfg adds 1, 2, 4 and 8 more, so the gain runs from 0.5 to 15.5 units
* in equal, monotonic steps. The unit's size and the half unit centre the
* cursor-2 null in the code range over the corners. Each unit's drain reaches
* the summing node through a cascode on its own side; a unit that is off also
* opens a switch of the same size to the other side, so its current splits
* evenly and its signal cancels. No gate moves when the code changes: the gates see the same load at
* every code, and the summing node the same current. After a step from code 7
* to 8 the units' drains settle to 1 mV in under 0.1 ns at every corner and the
* shared gates move by about 2 mV (CTLE bench). Each fin adds 918 nm2
* (918a) of junction area and 68 nm (68n) of perimeter to either side, the
* 27 nm fin pitch by the 34 nm between 20 nm gates at 54 nm pitch.

.subckt ctle_lfvga lpp lpn sump sumn lfg3 lfg2 lfg1 lfg0 nb vdd vss

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

Nivp0  lfgb0 lfg0  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nivn0  lfgb0 lfg0  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic
Nivp1  lfgb1 lfg1  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nivn1  lfgb1 lfg1  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic
Nivp2  lfgb2 lfg2  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nivn2  lfgb2 lfg2  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic
Nivp3  lfgb3 lfg3  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nivn3  lfgb3 lfg3  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic

* ------------------------------------------------------------------------------
* Shared gates
* ------------------------------------------------------------------------------

Ccp    lpp   gp    {400f*cfac}                                  $ 0.4 MHz with Rbp
Ccn    lpn   gn    {400f*cfac}
Rbp    gp    nb    {1meg*rfac}
Rbn    gn    nb    {1meg*rfac}

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------
* One unit: 4 fins at 5 uA a fin. A group of m units has m times the fins in
* every device.

* always on, half a unit
Nv0p   a0p   gp    vss   vss  nmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n       $ half a unit
Nv0n   a0n   gn    vss   vss  nmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n       $ half a unit
Nc0p   sumn  vdd   a0p   vss  nmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n       $ cascode, as the half unit
Nc0n   sump  vdd   a0n   vss  nmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n       $ cascode, as the half unit

* lfg0, one unit
Nv1p   a1p   gp    vss   vss  nmos_lvt  l=20n nfin=4   asej=3672a adej=3672a psej=272n pdej=272n       $ 1 unit
Nv1n   a1n   gn    vss   vss  nmos_lvt  l=20n nfin=4   asej=3672a adej=3672a psej=272n pdej=272n       $ 1 unit
Nc1p   sumn  vdd   a1p   vss  nmos_lvt  l=20n nfin=4   asej=3672a adej=3672a psej=272n pdej=272n       $ cascode, as the unit
Nc1n   sump  vdd   a1n   vss  nmos_lvt  l=20n nfin=4   asej=3672a adej=3672a psej=272n pdej=272n       $ cascode, as the unit
Ns1p   sump  lfgb0 a1p   vss  nmos_lvt  l=20n nfin=4   asej=3672a adej=3672a psej=272n pdej=272n       $ splits the unit off, as the cascode
Ns1n   sumn  lfgb0 a1n   vss  nmos_lvt  l=20n nfin=4   asej=3672a adej=3672a psej=272n pdej=272n       $ splits the unit off, as the cascode

* lfg1, two units
Nv2p   a2p   gp    vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a adej=7344a psej=544n pdej=544n       $ 2 units
Nv2n   a2n   gn    vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a adej=7344a psej=544n pdej=544n       $ 2 units
Nc2p   sumn  vdd   a2p   vss  nmos_lvt  l=20n nfin=8   asej=7344a adej=7344a psej=544n pdej=544n       $ cascode, as the units
Nc2n   sump  vdd   a2n   vss  nmos_lvt  l=20n nfin=8   asej=7344a adej=7344a psej=544n pdej=544n       $ cascode, as the units
Ns2p   sump  lfgb1 a2p   vss  nmos_lvt  l=20n nfin=8   asej=7344a adej=7344a psej=544n pdej=544n       $ splits the units off, as the cascode
Ns2n   sumn  lfgb1 a2n   vss  nmos_lvt  l=20n nfin=8   asej=7344a adej=7344a psej=544n pdej=544n       $ splits the units off, as the cascode

* lfg2, four units
Nv4p   a4p   gp    vss   vss  nmos_lvt  l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ 4 units
Nv4n   a4n   gn    vss   vss  nmos_lvt  l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ 4 units
Nc4p   sumn  vdd   a4p   vss  nmos_lvt  l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ cascode, as the units
Nc4n   sump  vdd   a4n   vss  nmos_lvt  l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ cascode, as the units
Ns4p   sump  lfgb2 a4p   vss  nmos_lvt  l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ splits the units off, as the cascode
Ns4n   sumn  lfgb2 a4n   vss  nmos_lvt  l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ splits the units off, as the cascode

* lfg3, eight units
Nv8p   a8p   gp    vss   vss  nmos_lvt  l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ 8 units
Nv8n   a8n   gn    vss   vss  nmos_lvt  l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ 8 units
Nc8p   sumn  vdd   a8p   vss  nmos_lvt  l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ cascode, as the units
Nc8n   sump  vdd   a8n   vss  nmos_lvt  l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ cascode, as the units
Ns8p   sump  lfgb3 a8p   vss  nmos_lvt  l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ splits the units off, as the cascode
Ns8n   sumn  lfgb3 a8n   vss  nmos_lvt  l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ splits the units off, as the cascode

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwlpp    lpp    vss  {cwire}
Cwlpn    lpn    vss  {cwire}
Cwsump   sump   vss  {cwire}
Cwsumn   sumn   vss  {cwire}
Cwlfg3   lfg3   vss  {cwire}
Cwlfg2   lfg2   vss  {cwire}
Cwlfg1   lfg1   vss  {cwire}
Cwlfg0   lfg0   vss  {cwire}
Cwnb     nb     vss  {cwire}
Cwvdd    vdd    vss  {cwire}
Cwlfgb0  lfgb0  vss  {cwire}
Cwlfgb1  lfgb1  vss  {cwire}
Cwlfgb2  lfgb2  vss  {cwire}
Cwlfgb3  lfgb3  vss  {cwire}
Cwgp     gp     vss  {cwire}
Cwgn     gn     vss  {cwire}
Cwa0p    a0p    vss  {cwire}
Cwa0n    a0n    vss  {cwire}
Cwa1p    a1p    vss  {cwire}
Cwa1n    a1n    vss  {cwire}
Cwa2p    a2p    vss  {cwire}
Cwa2n    a2n    vss  {cwire}
Cwa4p    a4p    vss  {cwire}
Cwa4n    a4n    vss  {cwire}
Cwa8p    a8p    vss  {cwire}
Cwa8n    a8n    vss  {cwire}

.ends ctle_lfvga
