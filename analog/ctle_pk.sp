* ==============================================================================
* ctle_pk.sp : peaking path, degenerated pairs with gain code
* ==============================================================================
* Eleven identical slices, each a pair with Rs || (Rz + Cs) between its two
* tails. Four are always on and pkg switches groups of 1, 2 and 4 by their tail
* gates, so gain moves with code while the zero, the pole and the boost stay
* put. Above the shelf the degeneration is Rs || Rz, a resistor, so the gain
* at 4 GHz is a ratio of resistors and follows the summer's load over rfac.
* A slice that is off sends its tail current through a dump pair, so the
* summing node's common mode does not move with code.
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt ctle_pk inp inn sump sumn pkg2 pkg1 pkg0 ngm vdd vss

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

Nivp0  pkgb0 pkg0  vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn0  pkgb0 pkg0  vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic
Nivp1  pkgb1 pkg1  vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn1  pkgb1 pkg1  vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic
Nivp2  pkgb2 pkg2  vdd   vdd  pmos_lvt l=20n nfin=2   asej=1836a  adej=1836a  psej=136n  pdej=136n    $ static logic
Nivn2  pkgb2 pkg2  vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ static logic

* ------------------------------------------------------------------------------
* Base group, four slices
* ------------------------------------------------------------------------------
* One slice: 15-fin input devices and 15-fin tails at 5 uA a fin from ngm (gm
* about 1.05 mS at tt), Rs 14.4 k (gm Rs / 2 near 7.5), and Rz 3.36 k in
* series with Cs 21 fF (gm (Rs || Rz) / 2 near 1.4 above the shelf, which
* runs from about 0.43 to 2.3 GHz). Rs 9.6 k with Rz 3.2 k left 5.7 dB of
* boost at ss_hot, and a shelf from 0.36 GHz left cursor 3 at +4 mV at tt. With 10 uA a fin the pair's gm saturated at ss_hot
* and could not follow the tail current. A group of m slices has m times the
* fins and Cs, and Rs / m and Rz / m.

Nb0p   sumn  inp   s0p   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n    $ 4 slices
Nb0n   sump  inn   s0n   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n    $ as Nb0p
Rs0    s0p   s0n   {3.6k*rfac}
Cs0    s0p   z0    {84f*cfac}
Rz0    z0    s0n   {840*rfac}
Nt0p   s0p   ngm   vss   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n   $ 4 x 75 uA
Nt0n   s0n   ngm   vss   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n   $ 4 x 15 fins, 75 uA a slice

* ------------------------------------------------------------------------------
* Group 1, one slice on pkg0
* ------------------------------------------------------------------------------

Nb1p   sumn  inp   s1p   vss  nmos_lvt l=20n nfin=15  asej=13770a adej=13770a psej=1020n pdej=1020n     $ 1 slice
Nb1n   sump  inn   s1n   vss  nmos_lvt l=20n nfin=15  asej=13770a adej=13770a psej=1020n pdej=1020n     $ as Nb1p
Rs1    s1p   s1n   {14.4k*rfac}
Cs1    s1p   z1    {21f*cfac}
Rz1    z1    s1n   {3.36k*rfac}
Nt1p   s1p   tg1   vss   vss  nmos_lvt l=20n nfin=15  asej=13770a adej=13770a psej=1020n pdej=1020n   $ 1 x 15 fins, 75 uA a slice
Nt1n   s1n   tg1   vss   vss  nmos_lvt l=20n nfin=15  asej=13770a adej=13770a psej=1020n pdej=1020n   $ 1 x 15 fins, 75 uA a slice
Ntw1   tg1   pkg0  ngm   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ passes ngm, gate charge only
Ntz1   tg1   pkgb0 vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ holds the tails off
Nd1p   sump  vdd   d1p   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ dump, 4 fins a slice, no gm needed
Nd1n   sumn  vdd   d1n   vss  nmos_lvt l=20n nfin=4   asej=3672a  adej=3672a  psej=272n  pdej=272n    $ dump, 4 fins a slice, no gm needed
Nu1p   d1p   dg1   vss   vss  nmos_lvt l=20n nfin=15  asej=13770a adej=13770a psej=1020n pdej=1020n   $ dump tail, as the tail
Nu1n   d1n   dg1   vss   vss  nmos_lvt l=20n nfin=15  asej=13770a adej=13770a psej=1020n pdej=1020n   $ dump tail, as the tail
Ndw1   dg1   pkgb0 ngm   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ passes ngm, gate charge only
Ndz1   dg1   pkg0  vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ holds the dump off

* ------------------------------------------------------------------------------
* Group 2, two slices on pkg1
* ------------------------------------------------------------------------------

Nb2p   sumn  inp   s2p   vss  nmos_lvt l=20n nfin=30  asej=27540a adej=27540a psej=2040n pdej=2040n    $ 2 slices
Nb2n   sump  inn   s2n   vss  nmos_lvt l=20n nfin=30  asej=27540a adej=27540a psej=2040n pdej=2040n    $ as Nb2p
Rs2    s2p   s2n   {7.2k*rfac}
Cs2    s2p   z2    {42f*cfac}
Rz2    z2    s2n   {1.68k*rfac}
Nt2p   s2p   tg2   vss   vss  nmos_lvt l=20n nfin=30  asej=27540a adej=27540a psej=2040n pdej=2040n   $ 2 x 15 fins, 75 uA a slice
Nt2n   s2n   tg2   vss   vss  nmos_lvt l=20n nfin=30  asej=27540a adej=27540a psej=2040n pdej=2040n   $ 2 x 15 fins, 75 uA a slice
Ntw2   tg2   pkg1  ngm   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ passes ngm, gate charge only
Ntz2   tg2   pkgb1 vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ holds the tails off
Nd2p   sump  vdd   d2p   vss  nmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ dump, 4 fins a slice, no gm needed
Nd2n   sumn  vdd   d2n   vss  nmos_lvt l=20n nfin=8   asej=7344a  adej=7344a  psej=544n  pdej=544n    $ dump, 4 fins a slice, no gm needed
Nu2p   d2p   dg2   vss   vss  nmos_lvt l=20n nfin=30  asej=27540a adej=27540a psej=2040n pdej=2040n   $ dump tail, as the tail
Nu2n   d2n   dg2   vss   vss  nmos_lvt l=20n nfin=30  asej=27540a adej=27540a psej=2040n pdej=2040n   $ dump tail, as the tail
Ndw2   dg2   pkgb1 ngm   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ passes ngm, gate charge only
Ndz2   dg2   pkg1  vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ holds the dump off

* ------------------------------------------------------------------------------
* Group 4, four slices on pkg2
* ------------------------------------------------------------------------------

Nb4p   sumn  inp   s4p   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n    $ 4 slices
Nb4n   sump  inn   s4n   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n    $ as Nb4p
Rs4    s4p   s4n   {3.6k*rfac}
Cs4    s4p   z4    {84f*cfac}
Rz4    z4    s4n   {840*rfac}
Nt4p   s4p   tg4   vss   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n   $ 4 x 15 fins, 75 uA a slice
Nt4n   s4n   tg4   vss   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n   $ 4 x 15 fins, 75 uA a slice
Ntw4   tg4   pkg2  ngm   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ passes ngm, gate charge only
Ntz4   tg4   pkgb2 vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ holds the tails off
Nd4p   sump  vdd   d4p   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ dump, 4 fins a slice, no gm needed
Nd4n   sumn  vdd   d4n   vss  nmos_lvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n   $ dump, 4 fins a slice, no gm needed
Nu4p   d4p   dg4   vss   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n   $ dump tail, as the tail
Nu4n   d4n   dg4   vss   vss  nmos_lvt l=20n nfin=60  asej=55080a adej=55080a psej=4080n pdej=4080n   $ dump tail, as the tail
Ndw4   dg4   pkgb2 ngm   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ passes ngm, gate charge only
Ndz4   dg4   pkg2  vss   vss  nmos_lvt l=20n nfin=1   asej=918a   adej=918a   psej=68n   pdej=68n     $ holds the dump off

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwinp    inp    vss  {cwire}
Cwinn    inn    vss  {cwire}
Cwsump   sump   vss  {cwire}
Cwsumn   sumn   vss  {cwire}
Cwpkg2   pkg2   vss  {cwire}
Cwpkg1   pkg1   vss  {cwire}
Cwpkg0   pkg0   vss  {cwire}
Cwngm    ngm   vss  {cwire}
Cwvdd    vdd    vss  {cwire}
Cwpkgb0  pkgb0  vss  {cwire}
Cwpkgb1  pkgb1  vss  {cwire}
Cwpkgb2  pkgb2  vss  {cwire}
Cws0p    s0p    vss  {cwire}
Cws0n    s0n    vss  {cwire}
Cwz0     z0     vss  {cwire}
Cws1p    s1p    vss  {cwire}
Cws1n    s1n    vss  {cwire}
Cwz1     z1     vss  {cwire}
Cwtg1    tg1    vss  {cwire}
Cwd1p    d1p    vss  {cwire}
Cwd1n    d1n    vss  {cwire}
Cwdg1    dg1    vss  {cwire}
Cws2p    s2p    vss  {cwire}
Cws2n    s2n    vss  {cwire}
Cwz2     z2     vss  {cwire}
Cwtg2    tg2    vss  {cwire}
Cwd2p    d2p    vss  {cwire}
Cwd2n    d2n    vss  {cwire}
Cwdg2    dg2    vss  {cwire}
Cws4p    s4p    vss  {cwire}
Cws4n    s4n    vss  {cwire}
Cwz4     z4     vss  {cwire}
Cwtg4    tg4    vss  {cwire}
Cwd4p    d4p    vss  {cwire}
Cwd4n    d4n    vss  {cwire}
Cwdg4    dg4    vss  {cwire}

.ends ctle_pk
