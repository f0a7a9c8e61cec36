* ==============================================================================
* bias.sp : tail, ladder and termination bias from iref
* ==============================================================================
* iref is a 20 uA bench current flowing from vdd into the iref pin.
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt bias iref nb vcm ib vdd vss

* reference diode and PMOS mirror
Nref   iref  iref  vss   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ 5 uA a fin, the density of every tail
Nmir   pg    iref  vss   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ copies iref into the PMOS diode
Npg    pg    pg    vdd   vdd  pmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ 2.5 uA a fin keeps the PMOS mirror near threshold

* tail bias
Npnb   nb    pg    vdd   vdd  pmos_lvt l=20n nfin=32  asej=29376a adej=29376a psej=2176n pdej=2176n   $ 80 uA, lower impedance on the shared nb net
Nnb    nb    nb    vss   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ 5 uA a fin
Cnb    nb    vss   {1p*cfac}                                                                          $ quiets nb against tail-gate switching

* ladder bias
Npib   ib    pg    vdd   vdd  pmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ 40 uA
Nib    ib    ib    vss   vss  nmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ 5 uA a fin, as nb
Cib    ib    vss   {1p*cfac}

* termination common mode
* vcm replicates a peaking-pair device standing on the tail headroom set by
* Rvs, which holds the tails' drains at 0.14 to 0.15 V over the corners. At
* 0.12 V the tails' output resistance shunted the degeneration and took most
* of the boost.
Npvc   vcm   pg    vdd   vdd  pmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ as Npg, but 15.1 to 20.5 uA with only 0.10 to 0.23 V across it
Nvcm   vcm   vcm   vsr   vss  nmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ 7.6 to 10.3 uA a fin, near the peaking pair's 8.5 to 10.3
Rvs    vsr   vss   {9000*rfac}                                                                        $ 0.139 to 0.164 V at 15.1 to 20.5 uA over the corners

* wire loads
Cwiref iref  vss  {cwire}
Cwnb   nb    vss  {cwire}
Cwvcm  vcm   vss  {cwire}
Cwib   ib    vss  {cwire}
Cwvdd  vdd   vss  {cwire}
Cwpg   pg    vss  {cwire}
Cwvsr  vsr   vss  {cwire}

.ends bias
