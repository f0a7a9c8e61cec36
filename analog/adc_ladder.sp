* ==============================================================================
* adc_ladder.sp : reference taps of the flash ADC
* ==============================================================================
* Two equal strings of 20 mV steps, one for each reference side, so refp[k]
* and refn[6-k] are equal by construction. The midpoint drop (1 k at 0.2 mA)
* copies the summer's (500 ohm at 0.4 mA): both are R x rfac times a current
* mirrored from iref, so the ADC's common mode tracks the summer's output.
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt adc_ladder refp6 refp5 refp4 refp3 refp2 refp1 refp0
+ refn6 refn5 refn4 refn3 refn2 refn1 refn0 ib vdd vss

* ------------------------------------------------------------------------------
* refp string, refp6 on top
* ------------------------------------------------------------------------------

Rpt    vdd   refp6 {700*rfac}                                                                         $ midpoint 0.2 V below vdd
Rp6    refp6 refp5 {100*rfac}                                                                         $ 20 mV at 0.2 mA
Rp5    refp5 refp4 {100*rfac}
Rp4    refp4 refp3 {100*rfac}
Rp3    refp3 refp2 {100*rfac}
Rp2    refp2 refp1 {100*rfac}
Rp1    refp1 refp0 {100*rfac}
Nps    refp0 ib    vss   vss  nmos_lvt l=20n nfin=40  asej=36720a adej=36720a psej=2720n pdej=2720n   $ 0.2 mA at 5 uA a fin

* ------------------------------------------------------------------------------
* refn string, refn0 on top
* ------------------------------------------------------------------------------

Rnt    vdd   refn0 {700*rfac}
Rn0    refn0 refn1 {100*rfac}
Rn1    refn1 refn2 {100*rfac}
Rn2    refn2 refn3 {100*rfac}
Rn3    refn3 refn4 {100*rfac}
Rn4    refn4 refn5 {100*rfac}
Rn5    refn5 refn6 {100*rfac}
Nns    refn6 ib    vss   vss  nmos_lvt l=20n nfin=40  asej=36720a adej=36720a psej=2720n pdej=2720n   $ as the refp sink

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------
* With only its wire and gate load a tap pair moved by 12 to 13 mV at the
* decision instant as the comparators clocked. A capacitor to vss on every tap
* takes the kick, about 0.06 fC an edge, and the move falls as 1/C. A tap
* recovers with 70 to 130 ps at tt (up to 170 ps at rfac 1.2 and cfac 1.1),
* inside the 250 ps half-rate cycle, and the charge of one edge comes back at
* the next as the comparators reset, so nothing builds up over the cycles.

Cdp6   refp6 vss   {100f*cfac}                                                                        $ 0.06 fC to 0.6 mV against the 2 mV budget
Cdp5   refp5 vss   {100f*cfac}                                                                        $ as Cdp6
Cdp4   refp4 vss   {100f*cfac}                                                                        $ as Cdp6
Cdp3   refp3 vss   {100f*cfac}                                                                        $ as Cdp6, 100 ps with 1 k above it
Cdp2   refp2 vss   {100f*cfac}                                                                        $ as Cdp6
Cdp1   refp1 vss   {100f*cfac}                                                                        $ as Cdp6
Cdp0   refp0 vss   {100f*cfac}                                                                        $ as Cdp6, 130 ps with 1.3 k above it
Cdn6   refn6 vss   {100f*cfac}                                                                        $ as Cdp6, 130 ps with 1.3 k above it
Cdn5   refn5 vss   {100f*cfac}                                                                        $ as Cdp6
Cdn4   refn4 vss   {100f*cfac}                                                                        $ as Cdp6
Cdn3   refn3 vss   {100f*cfac}                                                                        $ as Cdp6, 100 ps with 1 k above it
Cdn2   refn2 vss   {100f*cfac}                                                                        $ as Cdp6
Cdn1   refn1 vss   {100f*cfac}                                                                        $ as Cdp6
Cdn0   refn0 vss   {100f*cfac}                                                                        $ as Cdp6, 70 ps with 0.7 k above it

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
Cwvdd    vdd    vss  {cwire}

.ends adc_ladder
