* ==============================================================================
* ctle_lfvga.sp : low-pass path transconductor, 16 gain codes
* ==============================================================================
* Pseudo-differential units of 3 fins, ac-coupled from the filter and biased
* as mirrors of nb. Four units are always on and lfg switches 1, 2, 4 and 8
* more, so the gain runs from 4 to 19 units in equal, monotonic steps. A unit
* that is off is held at vss and a dump device of its size takes its current
* from the summing node, so the common mode does not move with code.

.subckt ctle_lfvga lpp lpn sump sumn lfg3 lfg2 lfg1 lfg0 nb vdd vss

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------

Nivp0  lfgb0 lfg0  vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nivn0  lfgb0 lfg0  vss   vss  nmos_lvt l=20n nfin=1             $ static logic
Nivp1  lfgb1 lfg1  vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nivn1  lfgb1 lfg1  vss   vss  nmos_lvt l=20n nfin=1             $ static logic
Nivp2  lfgb2 lfg2  vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nivn2  lfgb2 lfg2  vss   vss  nmos_lvt l=20n nfin=1             $ static logic
Nivp3  lfgb3 lfg3  vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nivn3  lfgb3 lfg3  vss   vss  nmos_lvt l=20n nfin=1             $ static logic

* ------------------------------------------------------------------------------
* Base, four units
* ------------------------------------------------------------------------------
* One unit: 100 fF coupling and 1.6 M bias (1 MHz), 3 fins at 5 uA a fin.

Cc0p   lpp   g0p   {400f*cfac}
Cc0n   lpn   g0n   {400f*cfac}
Rb0p   g0p   nb    {400k*rfac}
Rb0n   g0n   nb    {400k*rfac}
Nv0p   sumn  g0p   vss   vss  nmos_lvt l=20n nfin=12            $ 4 units
Nv0n   sump  g0n   vss   vss  nmos_lvt l=20n nfin=12            $ as Nv0p

* ------------------------------------------------------------------------------
* Switched units
* ------------------------------------------------------------------------------

* lfg0, one unit
Cc1p   lpp   g1p   {100f*cfac}
Cc1n   lpn   g1n   {100f*cfac}
Rb1p   g1p   b1    {1.6meg*rfac}
Rb1n   g1n   b1    {1.6meg*rfac}
Nv1p   sumn  g1p   vss   vss  nmos_lvt l=20n nfin=3             $ 1 unit of 3 fins
Nv1n   sump  g1n   vss   vss  nmos_lvt l=20n nfin=3             $ 1 unit of 3 fins
Nw1p   sump  d1    vss   vss  nmos_lvt l=20n nfin=3             $ dump, as the unit
Nw1n   sumn  d1    vss   vss  nmos_lvt l=20n nfin=3             $ dump, as the unit
Nbo1   b1    lfg0  nb    vss  nmos_lvt l=20n nfin=1             $ passes nb, gate charge only
Nbz1   b1    lfgb0 vss   vss  nmos_lvt l=20n nfin=1             $ holds the unit off
Ndo1   d1    lfgb0 nb    vss  nmos_lvt l=20n nfin=1             $ passes nb to the dump
Ndz1   d1    lfg0  vss   vss  nmos_lvt l=20n nfin=1             $ holds the dump off

* lfg1, two units
Cc2p   lpp   g2p   {200f*cfac}
Cc2n   lpn   g2n   {200f*cfac}
Rb2p   g2p   b2    {800k*rfac}
Rb2n   g2n   b2    {800k*rfac}
Nv2p   sumn  g2p   vss   vss  nmos_lvt l=20n nfin=6             $ 2 units of 3 fins
Nv2n   sump  g2n   vss   vss  nmos_lvt l=20n nfin=6             $ 2 units of 3 fins
Nw2p   sump  d2    vss   vss  nmos_lvt l=20n nfin=6             $ dump, as the unit
Nw2n   sumn  d2    vss   vss  nmos_lvt l=20n nfin=6             $ dump, as the unit
Nbo2   b2    lfg1  nb    vss  nmos_lvt l=20n nfin=1             $ passes nb, gate charge only
Nbz2   b2    lfgb1 vss   vss  nmos_lvt l=20n nfin=1             $ holds the unit off
Ndo2   d2    lfgb1 nb    vss  nmos_lvt l=20n nfin=1             $ passes nb to the dump
Ndz2   d2    lfg1  vss   vss  nmos_lvt l=20n nfin=1             $ holds the dump off

* lfg2, four units
Cc4p   lpp   g4p   {400f*cfac}
Cc4n   lpn   g4n   {400f*cfac}
Rb4p   g4p   b4    {400k*rfac}
Rb4n   g4n   b4    {400k*rfac}
Nv4p   sumn  g4p   vss   vss  nmos_lvt l=20n nfin=12            $ 4 units of 3 fins
Nv4n   sump  g4n   vss   vss  nmos_lvt l=20n nfin=12            $ 4 units of 3 fins
Nw4p   sump  d4    vss   vss  nmos_lvt l=20n nfin=12            $ dump, as the unit
Nw4n   sumn  d4    vss   vss  nmos_lvt l=20n nfin=12            $ dump, as the unit
Nbo4   b4    lfg2  nb    vss  nmos_lvt l=20n nfin=1             $ passes nb, gate charge only
Nbz4   b4    lfgb2 vss   vss  nmos_lvt l=20n nfin=1             $ holds the unit off
Ndo4   d4    lfgb2 nb    vss  nmos_lvt l=20n nfin=1             $ passes nb to the dump
Ndz4   d4    lfg2  vss   vss  nmos_lvt l=20n nfin=1             $ holds the dump off

* lfg3, eight units
Cc8p   lpp   g8p   {800f*cfac}
Cc8n   lpn   g8n   {800f*cfac}
Rb8p   g8p   b8    {200k*rfac}
Rb8n   g8n   b8    {200k*rfac}
Nv8p   sumn  g8p   vss   vss  nmos_lvt l=20n nfin=24            $ 8 units of 3 fins
Nv8n   sump  g8n   vss   vss  nmos_lvt l=20n nfin=24            $ 8 units of 3 fins
Nw8p   sump  d8    vss   vss  nmos_lvt l=20n nfin=24            $ dump, as the unit
Nw8n   sumn  d8    vss   vss  nmos_lvt l=20n nfin=24            $ dump, as the unit
Nbo8   b8    lfg3  nb    vss  nmos_lvt l=20n nfin=1             $ passes nb, gate charge only
Nbz8   b8    lfgb3 vss   vss  nmos_lvt l=20n nfin=1             $ holds the unit off
Ndo8   d8    lfgb3 nb    vss  nmos_lvt l=20n nfin=1             $ passes nb to the dump
Ndz8   d8    lfg3  vss   vss  nmos_lvt l=20n nfin=1             $ holds the dump off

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
Cwg0p    g0p    vss  {cwire}
Cwg0n    g0n    vss  {cwire}
Cwg1p    g1p    vss  {cwire}
Cwg1n    g1n    vss  {cwire}
Cwb1     b1     vss  {cwire}
Cwd1     d1     vss  {cwire}
Cwg2p    g2p    vss  {cwire}
Cwg2n    g2n    vss  {cwire}
Cwb2     b2     vss  {cwire}
Cwd2     d2     vss  {cwire}
Cwg4p    g4p    vss  {cwire}
Cwg4n    g4n    vss  {cwire}
Cwb4     b4     vss  {cwire}
Cwd4     d4     vss  {cwire}
Cwg8p    g8p    vss  {cwire}
Cwg8n    g8n    vss  {cwire}
Cwb8     b8     vss  {cwire}
Cwd8     d8     vss  {cwire}

.ends ctle_lfvga
