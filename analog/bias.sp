* ==============================================================================
* bias.sp : tail, ladder and termination bias from iref
* ==============================================================================
* iref is a 20 uA bench current flowing from vdd into the iref pin.

.subckt bias iref nb vcm ib vdd vss

* reference diode and PMOS mirror
Nref   iref  iref  vss   vss  nmos_lvt l=20n nfin=4             $ 5 uA a fin, the density of every tail
Nmir   pg    iref  vss   vss  nmos_lvt l=20n nfin=4             $ copies iref into the PMOS diode
Npg    pg    pg    vdd   vdd  pmos_lvt l=20n nfin=8             $ 2.5 uA a fin keeps the PMOS mirror near threshold

* tail bias
Npnb   nb    pg    vdd   vdd  pmos_lvt l=20n nfin=32            $ 80 uA, lower impedance on the shared nb net
Nnb    nb    nb    vss   vss  nmos_lvt l=20n nfin=16            $ 5 uA a fin
Cnb    nb    vss   {1p*cfac}                                    $ quiets nb against tail-gate switching

* ladder bias
Npib   ib    pg    vdd   vdd  pmos_lvt l=20n nfin=16            $ 40 uA
Nib    ib    ib    vss   vss  nmos_lvt l=20n nfin=8             $ 5 uA a fin, as nb
Cib    ib    vss   {1p*cfac}

* termination common mode
* vcm replicates a peaking-pair device at 10 uA a fin standing on the tail
* headroom set by Rvs. Below about 0.18 V the tails' output resistance would
* shunt the degeneration and take the boost away.
Npvc   vcm   pg    vdd   vdd  pmos_lvt l=20n nfin=8             $ 20 uA
Nvcm   vcm   vcm   vsr   vss  nmos_lvt l=20n nfin=2             $ 10 uA a fin, the peaking pair's density
Rvs    vsr   vss   {9000*rfac}                                  $ 0.18 V at 20 uA

* wire loads
Cwiref iref  vss  {cwire}
Cwnb   nb    vss  {cwire}
Cwvcm  vcm   vss  {cwire}
Cwib   ib    vss  {cwire}
Cwvdd  vdd   vss  {cwire}
Cwpg   pg    vss  {cwire}
Cwvsr  vsr   vss  {cwire}

.ends bias
