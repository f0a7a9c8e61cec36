* ==============================================================================
* ctle_lfvga.sp : low-pass path transconductor, 16 gain codes
* ==============================================================================
* Degenerated slices share one pair of gates, ac-coupled from the filter and
* biased at vcm. Half a unit always drives the summing node and lfg adds 1, 2,
* 4 and 8 more by their tail gates, so the gain runs from 0.5 to 15.5 units in
* equal, monotonic steps. A unit's gain is about 2 / Rd, a resistor, so with
* the summer's load it is a ratio of resistors over rfac. A group that is off
* sends its tail current through a dump pair, so the summing node keeps its
* current at every code, and the shared gates see the same load at every code.
* The gates stand at vcm and the slices at the peaking pair's density, so
* their sources sit at vsr as the peaking pairs' do. Each fin adds 918 nm2
* (918a) of junction area and 68 nm (68n) of perimeter to either side, the
* 27 nm fin pitch by the 34 nm between 20 nm gates at 54 nm pitch.

.subckt ctle_lfvga lpp lpn sump sumn lfg3 lfg2 lfg1 lfg0 ngm vcm vdd vss

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

Nivp0  lfgb0 lfg0  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ static logic
Nivn0  lfgb0 lfg0  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ static logic
Nivp1  lfgb1 lfg1  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ static logic
Nivn1  lfgb1 lfg1  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ static logic
Nivp2  lfgb2 lfg2  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ static logic
Nivn2  lfgb2 lfg2  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ static logic
Nivp3  lfgb3 lfg3  vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ static logic
Nivn3  lfgb3 lfg3  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ static logic

* ------------------------------------------------------------------------------
* Shared gates
* ------------------------------------------------------------------------------

Ccp    lpp   gp    {1.6p*cfac}                                  $ 0.1 MHz with Rbp
Ccn    lpn   gn    {1.6p*cfac}
Rbp    gp    vcm   {1meg*rfac}
Rbn    gn    vcm   {1meg*rfac}

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------
* One unit: a 4-fin pair and 4-fin tails at 5 uA a fin, Rd 5 k between the
* sources (gm Rd / 2 near 0.7, linear over the gates' 0.1 V of largest
* swing). A group that is off sends its tails' current into the summing node
* through a dump pair, one fin a unit with its gates at vdd. A group of m units has m times the fins
* and Rd / m.

* always on, half a unit
Nv0p   sumn  gp    s0p   vss  nmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ half a unit
Nv0n   sump  gn    s0n   vss  nmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as Nv0p
Rd0    s0p   s0n   {10k*rfac}
Nt0p   s0p   ngm   vss   vss  nmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ tail, 5 uA a fin
Nt0n   s0n   ngm   vss   vss  nmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the other tail

* lfg0, one unit
Nv1p   sumn  gp    s1p   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ 1 unit
Nv1n   sump  gn    s1n   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ as Nv1p
Rd1    s1p   s1n   {5k*rfac}
Nt1p   s1p   tg1   vss   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ tail, 5 uA a fin
Nt1n   s1n   tg1   vss   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ as the other tail
Ntw1   tg1   lfg0  ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ntz1   tg1   lfgb0 vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the tails off
Nd1p   sump  vdd   d1p   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ dump, 20 uA a fin, no gm needed
Nu1p   d1p   dg1   vss   vss  nmos_lvt l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ dump tail, as the tail
Nd1n   sumn  vdd   d1n   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ dump, 20 uA a fin, no gm needed
Nu1n   d1n   dg1   vss   vss  nmos_lvt l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ dump tail, as the tail
Ndw1   dg1   lfgb0 ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ndz1   dg1   lfg0  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the dump off

* lfg1, two units
Nv2p   sumn  gp    s2p   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ 2 units
Nv2n   sump  gn    s2n   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ as Nv2p
Rd2    s2p   s2n   {2.5k*rfac}
Nt2p   s2p   tg2   vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ tail, 5 uA a fin
Nt2n   s2n   tg2   vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ as the other tail
Ntw2   tg2   lfg1  ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ntz2   tg2   lfgb1 vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the tails off
Nd2p   sump  vdd   d2p   vss  nmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ dump, 20 uA a fin, no gm needed
Nu2p   d2p   dg2   vss   vss  nmos_lvt l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ dump tail, as the tail
Nd2n   sumn  vdd   d2n   vss  nmos_lvt  l=20n nfin=2   asej=1836a   adej=1836a   psej=136n   pdej=136n   $ dump, 20 uA a fin, no gm needed
Nu2n   d2n   dg2   vss   vss  nmos_lvt l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ dump tail, as the tail
Ndw2   dg2   lfgb1 ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ndz2   dg2   lfg1  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the dump off

* lfg2, four units
Nv4p   sumn  gp    s4p   vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n  $ 4 units
Nv4n   sump  gn    s4n   vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n  $ as Nv4p
Rd4    s4p   s4n   {1.25k*rfac}
Nt4p   s4p   tg4   vss   vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n  $ tail, 5 uA a fin
Nt4n   s4n   tg4   vss   vss  nmos_lvt  l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n  $ as the other tail
Ntw4   tg4   lfg2  ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ntz4   tg4   lfgb2 vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the tails off
Nd4p   sump  vdd   d4p   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ dump, 20 uA a fin, no gm needed
Nu4p   d4p   dg4   vss   vss  nmos_lvt l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n  $ dump tail, as the tail
Nd4n   sumn  vdd   d4n   vss  nmos_lvt  l=20n nfin=4   asej=3672a   adej=3672a   psej=272n   pdej=272n   $ dump, 20 uA a fin, no gm needed
Nu4n   d4n   dg4   vss   vss  nmos_lvt l=20n nfin=16  asej=14688a  adej=14688a  psej=1088n  pdej=1088n  $ dump tail, as the tail
Ndw4   dg4   lfgb2 ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ndz4   dg4   lfg2  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the dump off

* lfg3, eight units
Nv8p   sumn  gp    s8p   vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ 8 units
Nv8n   sump  gn    s8n   vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ as Nv8p
Rd8    s8p   s8n   {625*rfac}
Nt8p   s8p   tg8   vss   vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ tail, 5 uA a fin
Nt8n   s8n   tg8   vss   vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ as the other tail
Ntw8   tg8   lfg3  ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ntz8   tg8   lfgb3 vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the tails off
Nd8p   sump  vdd   d8p   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ dump, 20 uA a fin, no gm needed
Nu8p   d8p   dg8   vss   vss  nmos_lvt l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ dump tail, as the tail
Nd8n   sumn  vdd   d8n   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ dump, 20 uA a fin, no gm needed
Nu8n   d8n   dg8   vss   vss  nmos_lvt l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ dump tail, as the tail
Ndw8   dg8   lfgb3 ngm   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ passes ngm, gate charge only
Ndz8   dg8   lfg3  vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ holds the dump off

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
Cwngm    ngm    vss  {cwire}
Cwvcm    vcm    vss  {cwire}
Cwvdd    vdd    vss  {cwire}
Cwlfgb0  lfgb0  vss  {cwire}
Cwlfgb1  lfgb1  vss  {cwire}
Cwlfgb2  lfgb2  vss  {cwire}
Cwlfgb3  lfgb3  vss  {cwire}
Cwgp     gp     vss  {cwire}
Cwgn     gn     vss  {cwire}
Cws0p    s0p    vss  {cwire}
Cws0n    s0n    vss  {cwire}
Cws1p    s1p    vss  {cwire}
Cws1n    s1n    vss  {cwire}
Cwtg1    tg1    vss  {cwire}
Cwd1p    d1p    vss  {cwire}
Cwd1n    d1n    vss  {cwire}
Cwdg1    dg1    vss  {cwire}
Cws2p    s2p    vss  {cwire}
Cws2n    s2n    vss  {cwire}
Cwtg2    tg2    vss  {cwire}
Cwd2p    d2p    vss  {cwire}
Cwd2n    d2n    vss  {cwire}
Cwdg2    dg2    vss  {cwire}
Cws4p    s4p    vss  {cwire}
Cws4n    s4n    vss  {cwire}
Cwtg4    tg4    vss  {cwire}
Cwd4p    d4p    vss  {cwire}
Cwd4n    d4n    vss  {cwire}
Cwdg4    dg4    vss  {cwire}
Cws8p    s8p    vss  {cwire}
Cws8n    s8n    vss  {cwire}
Cwtg8    tg8    vss  {cwire}
Cwd8p    d8p    vss  {cwire}
Cwd8n    d8n    vss  {cwire}
Cwdg8    dg8    vss  {cwire}

.ends ctle_lfvga
