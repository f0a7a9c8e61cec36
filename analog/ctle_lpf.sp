* ==============================================================================
* ctle_lpf.sp : low-pass path filter, corner 50 to 400 MHz
* ==============================================================================
* A resistively loaded pair sets the pole with switched capacitors, then an
* ac-coupled pseudo-differential stage adds gain. Its devices are mirrors of
* nb through the bias resistors, so their current needs no tail headroom and
* the first stage's output common mode is free. The coupling corner (2 MHz)
* lies well below the channel's band, which carries no dc.

.subckt ctle_lpf inp inn lpp lpn fc1 fc0 nb vdd vss

* ------------------------------------------------------------------------------
* Corner decoder
* ------------------------------------------------------------------------------
* Thermometer t1 = fc1 or fc0, t2 = fc1, t3 = fc1 and fc0, so the capacitance
* is 1, 2, 4 and 8 units for codes 0 to 3 (400, 200, 100 and 50 MHz).

Nor1   norm  fc1   vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nor2   nor1  fc0   norm  vdd  pmos_lvt l=20n nfin=2             $ static logic
Nor3   nor1  fc1   vss   vss  nmos_lvt l=20n nfin=1             $ static logic
Nor4   nor1  fc0   vss   vss  nmos_lvt l=20n nfin=1             $ static logic
Nti1   t1    nor1  vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nti2   t1    nor1  vss   vss  nmos_lvt l=20n nfin=1             $ static logic
Nan1   nand1 fc1   vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nan2   nand1 fc0   vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nan3   nand1 fc1   nandm vss  nmos_lvt l=20n nfin=2             $ static logic
Nan4   nandm fc0   vss   vss  nmos_lvt l=20n nfin=2             $ static logic
Nti3   t3    nand1 vdd   vdd  pmos_lvt l=20n nfin=2             $ static logic
Nti4   t3    nand1 vss   vss  nmos_lvt l=20n nfin=1             $ static logic

* ------------------------------------------------------------------------------
* First stage and pole
* ------------------------------------------------------------------------------

Nap    fbn   inp   ftail vss  nmos_lvt l=20n nfin=6             $ 10 uA a fin, gm about 0.55 mS
Nan    fbp   inn   ftail vss  nmos_lvt l=20n nfin=6             $ as Nap
Nat    ftail nb    vss   vss  nmos_lvt l=20n nfin=24            $ 120 uA at 5 uA a fin
R1p    vdd   fbp   {4200*rfac}                                  $ 0.25 V drop, gain about 2.3
R1n    vdd   fbn   {4200*rfac}
C0p    fbp   vss   {85f*cfac}                                   $ 400 MHz with 4.2 k and the wiring
C0n    fbn   vss   {85f*cfac}

* switched units, bottom plate to a switch at vss for full gate drive
C1p    fbp   x1p   {85f*cfac}                                   $ one unit
C1n    fbn   x1n   {85f*cfac}
Ns1p   x1p   t1    vss   vss  nmos_lvt l=20n nfin=8             $ switch pole above 2 GHz
Ns1n   x1n   t1    vss   vss  nmos_lvt l=20n nfin=8             $ as Ns1p
C2p    fbp   x2p   {170f*cfac}                                  $ two units
C2n    fbn   x2n   {170f*cfac}
Ns2p   x2p   fc1   vss   vss  nmos_lvt l=20n nfin=16            $ 2 x Ns1p for 2 units
Ns2n   x2n   fc1   vss   vss  nmos_lvt l=20n nfin=16            $ 2 x Ns1p for 2 units
C3p    fbp   x3p   {340f*cfac}                                  $ four units
C3n    fbn   x3n   {340f*cfac}
Ns3p   x3p   t3    vss   vss  nmos_lvt l=20n nfin=32            $ 4 x Ns1p for 4 units
Ns3n   x3n   t3    vss   vss  nmos_lvt l=20n nfin=32            $ 4 x Ns1p for 4 units

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

Ccp    fbp   gp    {200f*cfac}                                  $ 2 MHz with 400 k
Ccn    fbn   gn    {200f*cfac}
Rbp    gp    nb    {400k*rfac}
Rbn    gn    nb    {400k*rfac}
Nbp    lpn   gp    vss   vss  nmos_lvt l=20n nfin=8             $ 40 uA, a mirror of nb
Nbn    lpp   gn    vss   vss  nmos_lvt l=20n nfin=8             $ as Nbp
R2p    vdd   lpp   {6200*rfac}                                  $ 0.25 V drop, gain about 3
R2n    vdd   lpn   {6200*rfac}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwinp    inp    vss  {cwire}
Cwinn    inn    vss  {cwire}
Cwlpp    lpp    vss  {cwire}
Cwlpn    lpn    vss  {cwire}
Cwfc1    fc1    vss  {cwire}
Cwfc0    fc0    vss  {cwire}
Cwnb     nb     vss  {cwire}
Cwvdd    vdd    vss  {cwire}
Cwnorm   norm   vss  {cwire}
Cwnor1   nor1   vss  {cwire}
Cwt1     t1     vss  {cwire}
Cwnand1  nand1  vss  {cwire}
Cwnandm  nandm  vss  {cwire}
Cwt3     t3     vss  {cwire}
Cwfbn    fbn    vss  {cwire}
Cwftail  ftail  vss  {cwire}
Cwfbp    fbp    vss  {cwire}
Cwx1p    x1p    vss  {cwire}
Cwx1n    x1n    vss  {cwire}
Cwx2p    x2p    vss  {cwire}
Cwx2n    x2n    vss  {cwire}
Cwx3p    x3p    vss  {cwire}
Cwx3n    x3n    vss  {cwire}
Cwgp     gp     vss  {cwire}
Cwgn     gn     vss  {cwire}

.ends ctle_lpf
