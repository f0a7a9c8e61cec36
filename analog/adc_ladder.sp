* ==============================================================================
* adc_ladder.sp : reference taps of the flash ADC
* ==============================================================================
* Two equal strings of 20 mV steps at tt, one for each reference side, so
* refp[k] and refn[6-k] are equal by construction. A two-stage servo sets the
* sinks' gate so that the strings' midpoint equals the ADC input's common
* mode, sensed by two resistors from inp and inn, so a step is the summer's
* drop over 11.1. The trim balances a comparator in cal with both of its
* input pairs on the taps, and in mission an outer threshold moves by about
* 1 mV for each mV between the signal and tap common modes. Mirrored from
* iref separately, the summer's output and the ladder differed by up to 34 mV
* with mismatch; the servo leaves its own offset.
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt adc_ladder refp6 refp5 refp4 refp3 refp2 refp1 refp0
+ refn6 refn5 refn4 refn3 refn2 refn1 refn0 inp inn ib vdd vss

* ------------------------------------------------------------------------------
* refp string, refp6 on top
* ------------------------------------------------------------------------------

Rpt    vdd   refp6 {810*rfac}                                                                         $ 1.11 k above the midpoint: the summer's 0.222 V drop at tt gives 0.2 mA, 40 mV LSB
Rp6    refp6 refp5 {100*rfac}                                                                         $ 20 mV at 0.2 mA
Rp5    refp5 refp4 {100*rfac}                                                                         $ as Rp6
Rp4    refp4 refp3 {100*rfac}                                                                         $ as Rp6
Rp3    refp3 refp2 {100*rfac}                                                                         $ as Rp6
Rp2    refp2 refp1 {100*rfac}                                                                         $ as Rp6
Rp1    refp1 refp0 {100*rfac}                                                                         $ as Rp6
Nps    refp0 lg    vss   vss  nmos_lvt l=20n nfin=40  asej=36720a adej=36720a psej=2720n pdej=2720n   $ 0.2 mA at 5 uA a fin, gate from the servo

* ------------------------------------------------------------------------------
* refn string, refn0 on top
* ------------------------------------------------------------------------------

Rnt    vdd   refn0 {810*rfac}                                                                         $ as Rpt
Rn0    refn0 refn1 {100*rfac}                                                                         $ as Rp6
Rn1    refn1 refn2 {100*rfac}                                                                         $ as Rp6
Rn2    refn2 refn3 {100*rfac}                                                                         $ as Rp6
Rn3    refn3 refn4 {100*rfac}                                                                         $ as Rp6
Rn4    refn4 refn5 {100*rfac}                                                                         $ as Rp6
Rn5    refn5 refn6 {100*rfac}                                                                         $ as Rp6
Nns    refn6 lg    vss   vss  nmos_lvt l=20n nfin=40  asej=36720a adej=36720a psej=2720n pdej=2720n   $ as the refp sink

* ------------------------------------------------------------------------------
* Common-mode servo
* ------------------------------------------------------------------------------
Rsp    inp   scm   {50k*rfac}                                                                       $ 1 % of the summer's 500 ohm load
Rsn    inn   scm   {50k*rfac}                                                                       $ as Rsp

* first stage, midpoint against the ADC input
Nmp    o1    refp3 tl    vss  nmos_lvt l=20n nfin=64  asej=58752a adej=58752a psej=4352n pdej=4352n   $ half of the midpoint side, 2.7 mV sigma of offset with the rest
Nmn    o1    refn3 tl    vss  nmos_lvt l=20n nfin=64  asej=58752a adej=58752a psej=4352n pdej=4352n   $ as Nmp, on the other string
Nsc    dd    scm   tl    vss  nmos_lvt l=20n nfin=128 asej=117504a adej=117504a psej=8704n pdej=8704n  $ matches Nmp and Nmn together
Npd    dd    dd    vdd   vdd  pmos_lvt l=20n nfin=128 asej=117504a adej=117504a psej=8704n pdej=8704n  $ 5 uA on 128 fins, a load of low mismatch
Npo    o1    dd    vdd   vdd  pmos_lvt l=20n nfin=128 asej=117504a adej=117504a psej=8704n pdej=8704n  $ matches Npd
Ntl    tl    ib    vss   vss  nmos_lvt l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n     $ 10 uA, twice a diode fin of ib

* second stage, the sinks' gate
Np2    lg    o1    vdd   vdd  pmos_lvt l=20n nfin=256 asej=235008a adej=235008a psej=17408n pdej=17408n  $ twice Npo for twice its current: no systematic offset
Nl2    lg    ib    vss   vss  nmos_lvt l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n     $ 10 uA
Rz     lg    lz    {10k*rfac}                                                                       $ puts the Miller zero in the left half plane
Ccm    lz    o1    {1p*cfac}                                                                        $ Miller capacitor, the loop's dominant pole

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------
* With only its wire and gate load a tap pair moved by 12 to 13 mV at the
* decision instant as the comparators clocked. A capacitor to vss on every tap
* takes the kick, and the move falls as 1/C. At 100 fF the outer pairs still
* moved by 2.27 mV in cal at ff_cold: as the clocks start, the taps' common
* mode falls by about 4 mV, and the servo's change of the sinks' current moves
* each pair by that change times the resistance between its two taps. A tap's
* time constant with the resistance above it is 122 to 212 ps at tt and up to
* 279 ps at rfac 1.2 and cfac 1.1, about one 250 ps half-rate cycle; the charge
* of one edge comes back at the next as the comparators reset.

Cdp6   refp6 vss   {150f*cfac}                                                                        $ 150 fF: 100 fF left 2.27 mV in cal at ff_cold against the 2 mV budget
Cdp5   refp5 vss   {150f*cfac}                                                                        $ as Cdp6
Cdp4   refp4 vss   {150f*cfac}                                                                        $ as Cdp6
Cdp3   refp3 vss   {150f*cfac}                                                                        $ as Cdp6, 167 ps at tt with 1.11 k above it
Cdp2   refp2 vss   {150f*cfac}                                                                        $ as Cdp6
Cdp1   refp1 vss   {150f*cfac}                                                                        $ as Cdp6
Cdp0   refp0 vss   {150f*cfac}                                                                        $ as Cdp6, 212 ps at tt with 1.41 k above it
Cdn6   refn6 vss   {150f*cfac}                                                                        $ as Cdp6, 212 ps at tt with 1.41 k above it
Cdn5   refn5 vss   {150f*cfac}                                                                        $ as Cdp6
Cdn4   refn4 vss   {150f*cfac}                                                                        $ as Cdp6
Cdn3   refn3 vss   {150f*cfac}                                                                        $ as Cdp6, 167 ps at tt with 1.11 k above it
Cdn2   refn2 vss   {150f*cfac}                                                                        $ as Cdp6
Cdn1   refn1 vss   {150f*cfac}                                                                        $ as Cdp6
Cdn0   refn0 vss   {150f*cfac}                                                                        $ as Cdp6, 122 ps at tt with 0.81 k above it

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwrefp6  refp6  vss  {cwire}
Cwrefp5  refp5  vss  {cwire}
Cwrefp4  refp4  vss  {cwire}
Cwrefp3  refp3  vss  {cwire}
Cwrefp2  refp2  vss  {cwire}
Cwrefp1  refp1  vss  {cwire}
Cwrefp0  refp0  vss  {cwire}
Cwrefn6  refn6  vss  {cwire}
Cwrefn5  refn5  vss  {cwire}
Cwrefn4  refn4  vss  {cwire}
Cwrefn3  refn3  vss  {cwire}
Cwrefn2  refn2  vss  {cwire}
Cwrefn1  refn1  vss  {cwire}
Cwrefn0  refn0  vss  {cwire}
Cwib     ib     vss  {cwire}
Cwinp    inp    vss  {cwire}
Cwinn    inn    vss  {cwire}
Cwscm    scm    vss  {cwire}
Cwo1     o1     vss  {cwire}
Cwdd     dd     vss  {cwire}
Cwtl     tl     vss  {cwire}
Cwlg     lg     vss  {cwire}
Cwlz     lz     vss  {cwire}
Cwvdd    vdd    vss  {cwire}

.ends adc_ladder
