* ==============================================================================
* adc_cmp.sp : four-input StrongARM comparator, trim and SR latch
* ==============================================================================
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt adc_cmp vip vin vrp vrn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 cal_en vdd vss

* ------------------------------------------------------------------------------
* Calibration input switches
* ------------------------------------------------------------------------------
* With cal_en = 1 the signal pair's gates move from vip/vin to vrp/vrn.
Ncalinvn  calb    cal_en  vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ncalinvp  calb    cal_en  vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Nsigpn    vip     calb    sigp    vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ 2 fins: a few kohm with the p side, ~1 ps into the pair's gate
Nsigpp    vip     cal_en  sigp    vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ p side carries the upper input common mode
Nsignn    vin     calb    sign    vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the vip switch
Nsignp    vin     cal_en  sign    vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the vip switch
Ncalpn    vrp     cal_en  sigp    vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static in cal, on-resistance unimportant
Ncalpp    vrp     calb    sigp    vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static in cal, on-resistance unimportant
Ncalnn    vrn     cal_en  sign    vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the vrp switch
Ncalnp    vrn     calb    sign    vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the vrp switch

* ------------------------------------------------------------------------------
* Input pairs and tail
* ------------------------------------------------------------------------------
* The left side pulls on sigp and vrn, the right side on sign and vrp, so the
* decision is on (vip - vin) - (vrp - vrn).
Ntail     tail    clk     vss     vss  nmos_lvt  l=20n nfin=6  asej=5508a adej=5508a psej=408n pdej=408n   $ 6 fins: integration long enough for the trim bits, 1 mV decided inside 80 ps at ss_cold
Nsigl     dl      sigp    tail    vss  nmos_lvt  l=20n nfin=6  asej=5508a adej=5508a psej=408n pdej=408n   $ 6 fins: 6.1 mV sigma a device against the trim's 2.4 mV mean step
Nsigr     dr      sign    tail    vss  nmos_lvt  l=20n nfin=6  asej=5508a adej=5508a psej=408n pdej=408n   $ matches Nsigl
Nrefl     dl      vrn     tail    vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ 2 fins: with the trim weights, reference gain 0.85 of the signal pair's at tt
Nrefr     dr      vrp     tail    vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ matches Nrefl

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
* Bits 5 to 3 steer a binary-weighted reference device to the right side when
* set, which raises the threshold. Their switches sit at the tail end so that
* dl and dr carry equal capacitance at every code. Bits 2 to 0 are too small
* for a device, so a set bit grounds a capacitor on dl, which slows the left
* side and also raises the threshold. An off switch leaves its capacitor in
* series with the switch junction, so the capacitors are not binary.

* bit inverters
Ninv5n    tb5     trim5   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv5p    tb5     trim5   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv4n    tb4     trim4   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv4p    tb4     trim4   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv3n    tb3     trim3   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv3p    tb3     trim3   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv2n    tb2     trim2   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv2p    tb2     trim2   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv1n    tb1     trim1   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv1p    tb1     trim1   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv0n    tb0     trim0   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size
Ninv0p    tb0     trim0   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ static inverter, minimum size

* bit 5, 82 mV
Nw5l      dl      vrn     w5l     vss  nmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ 4 fins: 82 mV step against the 6-fin signal pair
Ns5l      w5l     tb5     tail    vss  nmos_lvt  l=20n nfin=8  asej=7344a adej=7344a psej=544n pdej=544n   $ 2x the weight keeps the switch's share of the drop small
Nw5r      dr      vrp     w5r     vss  nmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ as the left weight
Ns5r      w5r     trim5   tail    vss  nmos_lvt  l=20n nfin=8  asej=7344a adej=7344a psej=544n pdej=544n   $ as the left switch

* bit 4, 42 mV
Nw4l      dl      vrn     w4l     vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ half of bit 5
Ns4l      w4l     tb4     tail    vss  nmos_lvt  l=20n nfin=5  asej=4590a adej=4590a psej=340n pdej=340n   $ 5 fins: brings the step to half of bit 5's
Nw4r      dr      vrp     w4r     vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the left weight
Ns4r      w4r     trim4   tail    vss  nmos_lvt  l=20n nfin=5  asej=4590a adej=4590a psej=340n pdej=340n   $ as the left switch

* bit 3, 21 mV
Nw3l      dl      vrn     w3l     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ minimum weight
Ns3l      w3l     tb3     tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a adej=2754a psej=204n pdej=204n   $ 3 fins: brings the step to half of bit 4's
Nw3r      dr      vrp     w3r     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the left weight
Ns3r      w3r     trim3   tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a adej=2754a psej=204n pdej=204n   $ as the left switch

* bits 2 to 0, 4.9, 2.4 and 1.1 mV
Cf2l      dl      c2l     {0.095f*cfac}                                                                    $ 4.9 mV
Ns2l      c2l     trim2   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ minimum switch, the smallest junction
Cf2r      dr      c2r     {0.095f*cfac}                                                                    $ as the left capacitor
Ns2r      c2r     tb2     vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the left switch
Cf1l      dl      c1l     {0.062f*cfac}                                                                    $ 2.4 mV
Ns1l      c1l     trim1   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the bit 2 switch
Cf1r      dr      c1r     {0.062f*cfac}                                                                    $ as the left capacitor
Ns1r      c1r     tb1     vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the bit 2 switch
Cf0l      dl      c0l     {0.04f*cfac}                                                                     $ 1.1 mV
Ns0l      c0l     trim0   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the bit 2 switch
Cf0r      dr      c0r     {0.04f*cfac}                                                                     $ as the left capacitor
Ns0r      c0r     tb0     vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the bit 2 switch

* ------------------------------------------------------------------------------
* Latch and reset
* ------------------------------------------------------------------------------
Nlatl     outl    outr    dl      vss  nmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ 4 fins: regeneration time against the output load
Nlatr     outr    outl    dr      vss  nmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ matches Nlatl
Nlapl     outl    outr    vdd     vdd  pmos_lvt  l=20n nfin=3  asej=2754a adej=2754a psej=204n pdej=204n   $ 3 fins: about the n side's strength
Nlapr     outr    outl    vdd     vdd  pmos_lvt  l=20n nfin=3  asej=2754a adej=2754a psej=204n pdej=204n   $ matches Nlapl
Nrsol     outl    clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ 2 fins: outputs back to vdd well inside the 125 ps reset
Nrsor     outr    clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ matches Nrsol
Nrsdl     dl      clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ 2 fins: clears the integrating node, no memory
Nrsdr     dr      clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ matches Nrsdl

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Inverters sit between the latch outputs and the NOR pair because a gate of the
* SR latch loads its driver by a charge that depends on the stored state. Driven
* directly from outl and outr, that charge gave more than 2 mV of hysteresis.
Nbufln    setl    outl    vss     vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ 2 fins: drives one NOR input, light on outl
Nbuflp    setl    outl    vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the n side
Nbufrn    setr    outr    vss     vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the left buffer
Nbufrp    setr    outr    vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the left buffer
Nqn1      q       setr    vss     vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ 2 fins: pulls q low inside the valid window
Nqn2      q       qb      vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ hold side only
Nqp1      q       setr    nq      vdd  pmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ 4 fins: a stack of two must raise q into its gate load
Nqp2      nq      qb      vdd     vdd  pmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ as the upper device
Nbn1      qb      setl    vss     vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the q side
Nbn2      qb      q       vss     vss  nmos_lvt  l=20n nfin=1  asej=918a  adej=918a  psej=68n  pdej=68n    $ as the q side
Nbp1      qb      setl    nqb     vdd  pmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ as the q side
Nbp2      nqb     q       vdd     vdd  pmos_lvt  l=20n nfin=4  asej=3672a adej=3672a psej=272n pdej=272n   $ as the q side

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwvip     vip     vss  {cwire}
Cwvin     vin     vss  {cwire}
Cwvrp     vrp     vss  {cwire}
Cwvrn     vrn     vss  {cwire}
Cwclk     clk     vss  {cwire}
Cwq       q       vss  {cwire}
Cwqb      qb      vss  {cwire}
Cwtrim5   trim5   vss  {cwire}
Cwtrim4   trim4   vss  {cwire}
Cwtrim3   trim3   vss  {cwire}
Cwtrim2   trim2   vss  {cwire}
Cwtrim1   trim1   vss  {cwire}
Cwtrim0   trim0   vss  {cwire}
Cwcal_en  cal_en  vss  {cwire}
Cwvdd     vdd     vss  {cwire}
Cwcalb    calb    vss  {cwire}
Cwsigp    sigp    vss  {cwire}
Cwsign    sign    vss  {cwire}
Cwtail    tail    vss  {cwire}
Cwdl      dl      vss  {cwire}
Cwdr      dr      vss  {cwire}
Cwoutl    outl    vss  {cwire}
Cwoutr    outr    vss  {cwire}
Cwsetl    setl    vss  {cwire}
Cwsetr    setr    vss  {cwire}
Cwnq      nq      vss  {cwire}
Cwnqb     nqb     vss  {cwire}
Cwtb5     tb5     vss  {cwire}
Cwtb4     tb4     vss  {cwire}
Cwtb3     tb3     vss  {cwire}
Cwtb2     tb2     vss  {cwire}
Cwtb1     tb1     vss  {cwire}
Cwtb0     tb0     vss  {cwire}
Cww5l     w5l      vss  {cwire}
Cww5r     w5r      vss  {cwire}
Cww4l     w4l      vss  {cwire}
Cww4r     w4r      vss  {cwire}
Cww3l     w3l      vss  {cwire}
Cww3r     w3r      vss  {cwire}
Cwc2l     c2l      vss  {cwire}
Cwc2r     c2r      vss  {cwire}
Cwc1l     c1l      vss  {cwire}
Cwc1r     c1r      vss  {cwire}
Cwc0l     c0l      vss  {cwire}
Cwc0r     c0r      vss  {cwire}

.ends adc_cmp
