* ==============================================================================
* bias.sp : iref mirrors and the 1/R-tracking bias
* ==============================================================================
* iref is a 20 uA bench current flowing from vdd into the iref pin.
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt bias iref nb ngm vcm ib vdd vss

* ------------------------------------------------------------------------------
* iref mirrors
* ------------------------------------------------------------------------------

* reference diode and PMOS mirror
Nref   iref  iref  vss   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n    $ 5 uA a fin, the density of every tail
Nmir   pg    iref  vss   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n    $ copies iref into the PMOS diode
Npg    pg    pg    vdd   vdd  pmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n    $ 2.5 uA a fin keeps the PMOS mirror near threshold

* summer output stage and offset DAC bias
Npnb   nb    pg    vdd   vdd  pmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n   $ 80 uA, lower impedance on the shared nb net
Nnb    nb    nb    vss   vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n   $ 5 uA a fin
Cnb    nb    vss   {1p*cfac}

* ladder bias
Npib   ib    pg    vdd   vdd  pmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n   $ 40 uA
Nib    ib    ib    vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n    $ 5 uA a fin, as nb
Cib    ib    vss   {1p*cfac}

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
* A beta multiplier: Ngr and Ngk carry equal currents, and Ngk's source
* resistor takes the difference of their gate voltages, so the current sets
* Ngr's transconductance to a fixed multiple of 1/Rgm. Both run in weak
* inversion, where that multiple is near ln 8 and the current near
* n kT/q ln 8 / Rgm. Every PMOS of the mirror has a cascode on pcas, so the
* outputs copy the core over rfac: without them the copy moved 2 % for each
* 0.2 of rfac as the drains moved apart. Ngs lifts Ngr's drain toward Ngk's.

Ngr    gg    gg    vss   vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n   $ replica, 0.3 uA a fin
Ngk    pgm   gg    sgk   vss  nmos_lvt  l=20n nfin=128 asej=117504a adej=117504a psej=8704n  pdej=8704n   $ 8 times Ngr
Rgm    sgk   vss   {12.4k*rfac}                                                                         $ the resistor the current tracks
Ngp1   m1    pgm   vdd   vdd  pmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n    $ mirror diode through Ngc1
Ngc1   pgm   pcas  m1    vdd  pmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n    $ cascode
Ngp2   m2    pgm   vdd   vdd  pmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n    $ as Ngp1
Ngc2   gx    pcas  m2    vdd  pmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n    $ as Ngc1
Ngs    gg    gg    gx    vdd  pmos_slvt l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n    $ level shift, no gm needed

* cascode gate from the iref mirror, so it stands before the core starts
Npcn   pcas  nb    vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n     $ 5 uA
Npcd   pcas  pcas  vdd   vdd  pmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n     $ 5 uA a fin, eight times the mirror's density

* start-up
* With no current in the core gg sits at vss, Nsd is off and Nsu pulls su up,
* so Nsk draws current through Ngp1 and the loop starts. Once gg rises Nsd
* sinks more than Nsu sources and Nsk turns off.
Nsu    su    pg    vdd   vdd  pmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n     $ 2.5 uA from the iref mirror
Nsd    su    gg    vss   vss  nmos_lvt  l=20n nfin=64  asej=58752a  adej=58752a  psej=4352n  pdej=4352n   $ outsinks Nsu at every corner
Nsk    pgm   su    vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n     $ kick, off once running

* ------------------------------------------------------------------------------
* 1/R-tracking outputs
* ------------------------------------------------------------------------------

* tail bias of the peaking, low-pass and transconductor stages
* The diode's drain stands at vsr, where the peaking tails' drains stand, so
* the tails copy it at any current. As a plain diode its drain rose with the
* current and the tails' copy fell 2.5 % for each 0.2 of rfac.
Ngo    mo    pgm   vdd   vdd  pmos_lvt  l=20n nfin=128 asej=117504a adej=117504a psej=8704n  pdej=8704n   $ 16 times the core, 80 uA at tt
Ngoc   ngm   pcas  mo    vdd  pmos_lvt  l=20n nfin=128 asej=117504a adej=117504a psej=8704n  pdej=8704n   $ cascode, as Ngc1
Nngm   nd    ngm   vss   vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n   $ 5 uA a fin at tt
Nngc   ngm   vcm   nd    vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n   $ at the pair's density, holds nd at vsr
Cngm   ngm   vss   {1p*cfac}                                                                            $ quiets ngm against tail-gate switching

* termination common mode
* vcm replicates a peaking-pair device standing on Rvs, which holds the
* tails' drains near 0.16 V at tt. The current tracks 1/R, so the drop on
* Rvs does not move with rfac. At 0.12 V the tails' output resistance
* shunted the degeneration and took most of the boost.
Npvc   mv    pgm   vdd   vdd  pmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n   $ 10 uA at tt
Npvcc  vcm   pcas  mv    vdd  pmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n   $ cascode, as Ngc1
Nvcm   vcm   vcm   vsr   vss  nmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n    $ 5 uA a fin, as the peaking pair
Rvs    vsr   vss   {16k*rfac}                                                                           $ 0.16 V at 10 uA

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwiref iref  vss  {cwire}
Cwnb   nb    vss  {cwire}
Cwngm  ngm   vss  {cwire}
Cwvcm  vcm   vss  {cwire}
Cwib   ib    vss  {cwire}
Cwvdd  vdd   vss  {cwire}
Cwpg   pg    vss  {cwire}
Cwvsr  vsr   vss  {cwire}
Cwgg   gg    vss  {cwire}
Cwpgm  pgm   vss  {cwire}
Cwsgk  sgk   vss  {cwire}
Cwgx   gx    vss  {cwire}
Cwsu   su    vss  {cwire}
Cwpcas pcas  vss  {cwire}
Cwm1   m1    vss  {cwire}
Cwm2   m2    vss  {cwire}
Cwmo   mo    vss  {cwire}
Cwnd   nd    vss  {cwire}
Cwmv   mv    vss  {cwire}

.ends bias
