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
Ncalpn    vrp     cal_en  sigp    vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as Nsigpn: the gate's kick in cal must match mission's
Ncalpp    vrp     calb    sigp    vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as Nsigpp
Ncalnn    vrn     cal_en  sign    vss  nmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the vrp switch
Ncalnp    vrn     calb    sign    vdd  pmos_lvt  l=20n nfin=2  asej=1836a adej=1836a psej=136n pdej=136n   $ as the vrp switch

* ------------------------------------------------------------------------------
* Input pairs and tail
* ------------------------------------------------------------------------------
* The left side pulls on sigp and vrn, the right side on sign and vrp, so the
* decision is on (vip - vin) - (vrp - vrn).
Ntail     tail    clk     vss     vss  nmos_lvt  l=20n nfin=6  asej=5508a adej=5508a psej=408n pdej=408n   $ 6 fins: integration long enough for the trim bits, 1 mV decided in 75 ps at ss_cold
Nsigl     dl      sigp    tail    vss  nmos_lvt  l=20n nfin=6  asej=5508a adej=5508a psej=408n pdej=408n   $ 6 fins: 6.1 mV sigma a device, the largest share of the raw offset
Nsigr     dr      sign    tail    vss  nmos_lvt  l=20n nfin=6  asej=5508a adej=5508a psej=408n pdej=408n   $ matches Nsigl
Nrefl     dl      vrn     tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a adej=2754a psej=204n pdej=204n   $ 3 fins: with the trim weights, reference gain 0.87 of the signal pair's at ss_cold
Nrefr     dr      vrp     tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a adej=2754a psej=204n pdej=204n   $ matches Nrefl

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
* Every set bit raises the threshold. Bits 5 to 3 steer a reference weight from
* dl to dr, with their switches at the tail end. Bits 2 to 0 are NMOS varactors
* whose gate is an integrating node and whose source and drain a static bit
* line drives: at 0 V the channel holds charge while the node falls through the
* integration, at vdd it holds none. Bits 1 and 0 move between two varactors of
* four fins or more on dr, so no trim element is smaller than a wire load and
* the steps are fin differences. The weights are sub-binary with overlapping
* ranges, each at most the lower bits' sum plus bit 0, because the varactor
* steps spread about twice as far over the corners as the current steps.

* bit inverters
Ninv5n    tb5     trim5   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv5p    tb5     trim5   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv4n    tb4     trim4   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv4p    tb4     trim4   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv3n    tb3     trim3   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv3p    tb3     trim3   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv2n    tb2     trim2   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv2p    tb2     trim2   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv1n    tb1     trim1   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv1p    tb1     trim1   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv0n    tb0     trim0   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size
Ninv0p    tb0     trim0   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ static inverter, minimum size

* bit 5, 64 mV at tt
Nw5l      dl      vrn     w5l     vss  nmos_lvt  l=20n nfin=4  asej=3672a  adej=3672a  psej=272n pdej=272n  $ 4 fins: about twice bit 4
Ns5l      w5l     tb5     tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a  adej=2754a  psej=204n pdej=204n  $ 3 fins: keeps the step under the lower bits' sum at ss_cold
Nw5r      dr      vrp     w5r     vss  nmos_lvt  l=20n nfin=4  asej=3672a  adej=3672a  psej=272n pdej=272n  $ as the left weight
Ns5r      w5r     trim5   tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a  adej=2754a  psej=204n pdej=204n  $ as the left switch

* bit 4, 34 mV at tt
Nw4l      dl      vrn     w4l     vss  nmos_lvt  l=20n nfin=2  asej=1836a  adej=1836a  psej=136n pdej=136n  $ 2 fins: about half of bit 5
Ns4l      w4l     tb4     tail    vss  nmos_lvt  l=20n nfin=2  asej=1836a  adej=1836a  psej=136n pdej=136n  $ as the weight
Nw4r      dr      vrp     w4r     vss  nmos_lvt  l=20n nfin=2  asej=1836a  adej=1836a  psej=136n pdej=136n  $ as the left weight
Ns4r      w4r     trim4   tail    vss  nmos_lvt  l=20n nfin=2  asej=1836a  adej=1836a  psej=136n pdej=136n  $ as the left switch

* bit 3, 16 mV at tt
Nw3l      dl      vrn     w3l     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ minimum weight
Ns3l      w3l     tb3     tail    vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ minimum switch, the smallest current step
Nw3r      dr      vrp     w3r     vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ as the left weight
Ns3r      w3r     trim3   tail    vss  nmos_lvt  l=20n nfin=1  asej=918a   adej=918a   psej=68n  pdej=68n   $ as the left switch

* balance of the dr varactors' mean load
Nvbal     vss     dl      vss     vss  nmos_lvt  l=20n nfin=11 asej=10098a adej=10098a psej=748n pdej=748n  $ 11 fins: always on, centres the range against the dr varactors

* bit 2, 8.7 mV at tt: slows dl when set
Nv2       tb2     dl      tb2     vss  nmos_lvt  l=20n nfin=4  asej=3672a  adej=3672a  psej=272n pdej=272n  $ 4 fins: the smallest varactor, at most bits 1 and 0 plus bit 0

* bit 1, 5.6 mV at tt: two fins fewer on dr when set
Nv1s      tb1     dr      tb1     vss  nmos_lvt  l=20n nfin=4  asej=3672a  adej=3672a  psej=272n pdej=272n  $ 4 fins: the smallest varactor
Nv1c      trim1   dr      trim1   vss  nmos_lvt  l=20n nfin=6  asej=5508a  adej=5508a  psej=408n pdej=408n  $ 6 fins: two more than the set varactor

* bit 0, 3.0 mV at tt: one fin fewer on dr when set
Nv0s      tb0     dr      tb0     vss  nmos_lvt  l=20n nfin=4  asej=3672a  adej=3672a  psej=272n pdej=272n  $ as bit 1's set varactor
Nv0c      trim0   dr      trim0   vss  nmos_lvt  l=20n nfin=5  asej=4590a  adej=4590a  psej=340n pdej=340n  $ 5 fins: one more, under 6 mV at ff_hot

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
Cww5l     w5l     vss  {cwire}
Cww5r     w5r     vss  {cwire}
Cww4l     w4l     vss  {cwire}
Cww4r     w4r     vss  {cwire}
Cww3l     w3l     vss  {cwire}
Cww3r     w3r     vss  {cwire}

.ends adc_cmp
