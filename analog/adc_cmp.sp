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
Ntail     tail    clk     vss     vss  nmos_lvt  l=20n nfin=14 asej=12852a  adej=12852a  psej=952n   pdej=952n   $ 14 fins: fast integration, 1 mV decided in under 55 ps at ss_hot
Nsigl     dl      sigp    tail    vss  nmos_lvt  l=20n nfin=6  asej=5508a   adej=5508a   psej=408n   pdej=408n   $ 6 fins: 6.1 mV sigma a device, the largest share of the raw offset
Nsigr     dr      sign    tail    vss  nmos_lvt  l=20n nfin=6  asej=5508a   adej=5508a   psej=408n   pdej=408n   $ matches Nsigl
Nrefl     dl      vrn     tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a   adej=2754a   psej=204n   pdej=204n   $ 3 fins: with the trim weights, reference gain near 0.9 of the signal pair's
Nrefr     dr      vrp     tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a   adej=2754a   psej=204n   pdej=204n   $ matches Nrefl

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------
* Every set bit raises the threshold. Bits 5 to 3 steer a reference weight from
* dl to dr, with their switches at the tail end. Bits 2 to 0 set the gates of a
* one-fin auxiliary pair on the integrating nodes from a static resistor DAC,
* so they add two fins of drain there and no varactor. The weights are
* sub-binary with overlapping ranges, each at most the lower bits' sum plus
* bit 0.

* bit inverters
Ninv5n    tb5     trim5   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv5p    tb5     trim5   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv4n    tb4     trim4   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv4p    tb4     trim4   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv3n    tb3     trim3   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv3p    tb3     trim3   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv2n    tb2     trim2   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv2p    tb2     trim2   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv1n    tb1     trim1   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv1p    tb1     trim1   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv0n    tb0     trim0   vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Ninv0p    tb0     trim0   vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ static inverter, minimum size
Nbuf2n    bit2    tb2     vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ DAC bit line, minimum size
Nbuf2p    bit2    tb2     vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ DAC bit line, minimum size
Nbuf1n    bit1    tb1     vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ DAC bit line, minimum size
Nbuf1p    bit1    tb1     vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ DAC bit line, minimum size
Nbuf0n    bit0    tb0     vss     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ DAC bit line, minimum size
Nbuf0p    bit0    tb0     vdd     vdd  pmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ DAC bit line, minimum size

* bit 5, 72 mV at tt
Nw5l      dl      vrn     w5l     vss  nmos_lvt  l=20n nfin=4  asej=3672a   adej=3672a   psej=272n   pdej=272n   $ 4 fins: about twice bit 4
Ns5l      w5l     tb5     tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a   adej=2754a   psej=204n   pdej=204n   $ 3 fins: keeps the step under the lower bits' sum
Nw5r      dr      vrp     w5r     vss  nmos_lvt  l=20n nfin=4  asej=3672a   adej=3672a   psej=272n   pdej=272n   $ as the left weight
Ns5r      w5r     trim5   tail    vss  nmos_lvt  l=20n nfin=3  asej=2754a   adej=2754a   psej=204n   pdej=204n   $ as the left switch

* bit 4, 39 mV at tt
Nw4l      dl      vrn     w4l     vss  nmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ 2 fins: about half of bit 5
Ns4l      w4l     tb4     tail    vss  nmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the weight
Nw4r      dr      vrp     w4r     vss  nmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the left weight
Ns4r      w4r     trim4   tail    vss  nmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the left switch

* bit 3, 17 mV at tt
Nw3l      dl      vrn     w3l     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ minimum weight
Ns3l      w3l     tb3     tail    vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ minimum switch, the smallest current step
Nw3r      dr      vrp     w3r     vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ as the left weight
Ns3r      w3r     trim3   tail    vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ as the left switch

* bits 2 to 0, 12, 7 and 4 mV at tt
* auxl and auxr sit near the input common mode, sensed from vip and vin, so the
* auxiliary pair's gain tracks the signal pair's over the 0.35 to 0.62 V range.
* A set bit lifts auxr and lowers auxl by vdd x Rpar / Rbit, Rpar about 1 Mohm,
* so the steps are resistor ratios. The 2 fF filters hold the gates against the
* integrating nodes' swing, so a decision leaves no memory on them.
Nauxl     dl      auxl    tail    vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ one fin: the DAC steps of 22 to 70 mV give 4 to 12 mV
Nauxr     dr      auxr    tail    vss  nmos_lvt  l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ matches Nauxl
Rsenlp    auxl    vip     {2.2e6*rfac}    $ common-mode sense, 8 nA a comparator into the summer's outputs
Rsenln    auxl    vin     {2.2e6*rfac}   
Rsenrp    auxr    vip     {2.2e6*rfac}   
Rsenrn    auxr    vin     {2.2e6*rfac}   
Rbitl2    auxl    tb2     {20e6*rfac}     $ bit 2: Rpar / 20 Mohm
Rbitr2    auxr    bit2    {20e6*rfac}    
Rbitl1    auxl    tb1     {36e6*rfac}     $ bit 1: Rpar / 36 Mohm
Rbitr1    auxr    bit1    {36e6*rfac}    
Rbitl0    auxl    tb0     {64e6*rfac}     $ bit 0: Rpar / 64 Mohm
Rbitr0    auxr    bit0    {64e6*rfac}    
Cfltl     auxl    vss     {2e-15*cfac}    $ 2 ns with Rpar
Cfltr     auxr    vss     {2e-15*cfac}   

* ------------------------------------------------------------------------------
* Latch and reset
* ------------------------------------------------------------------------------
* The cross-coupled pairs are super-low-threshold devices: at slow corners
* the outputs sink to about vdd/2 before the lvt PMOS pair would conduct, and
* regeneration starts that much later.
Nlatl     outl    outr    dl      vss  nmos_slvt l=20n nfin=4  asej=3672a   adej=3672a   psej=272n   pdej=272n   $ 4 fins: regeneration time against the output load
Nlatr     outr    outl    dr      vss  nmos_slvt l=20n nfin=4  asej=3672a   adej=3672a   psej=272n   pdej=272n   $ matches Nlatl
Nlapl     outl    outr    vdd     vdd  pmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ 2 fins: less output load than 3, and faster
Nlapr     outr    outl    vdd     vdd  pmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ matches Nlapl
Nrsol     outl    clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ 2 fins: the reset holds the latch through the operating point at -20 C
Nrsor     outr    clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ matches Nrsol
Nrsdl     dl      clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ 2 fins: clears the integrating node, no memory
Nrsdr     dr      clk     vdd     vdd  pmos_lvt  l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ matches Nrsdl

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Inverters sit between the latch outputs and the SR latch because a gate of
* the SR latch loads its driver by a charge that depends on the stored state.
* Driven directly from outl and outr, that charge gave more than 2 mV of
* hysteresis. Each output has its own pull-up and pull-down, set from both
* sides at once, and a minimum inverter pair only holds the state through
* reset, so q rises as soon as qb falls rather than after it.
Nbufln    setl    outl    vss     vss  nmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ 2 fins: light on outl
Nbuflp    setl    outl    vdd     vdd  pmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the n side
Nbufrn    setr    outr    vss     vss  nmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the left buffer
Nbufrp    setr    outr    vdd     vdd  pmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the left buffer
Ndrvln    setlb   setl    vss     vss  nmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ 2 fins: drives one output's pull-up
Ndrvlp    setlb   setl    vdd     vdd  pmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the n side
Ndrvrn    setrb   setr    vss     vss  nmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the left driver
Ndrvrp    setrb   setr    vdd     vdd  pmos_slvt l=20n nfin=2  asej=1836a   adej=1836a   psej=136n   pdej=136n   $ as the left driver
Nqup      q       setlb   vdd     vdd  pmos_slvt l=20n nfin=4  asej=3672a   adej=3672a   psej=272n   pdej=272n   $ 4 fins: raises q into a flip-flop's data pin
Nqdn      q       setr    vss     vss  nmos_slvt l=20n nfin=3  asej=2754a   adej=2754a   psej=204n   pdej=204n   $ 3 fins: lowers q, about the pull-up's strength
Nqbup     qb      setrb   vdd     vdd  pmos_slvt l=20n nfin=4  asej=3672a   adej=3672a   psej=272n   pdej=272n   $ as Nqup
Nqbdn     qb      setl    vss     vss  nmos_slvt l=20n nfin=3  asej=2754a   adej=2754a   psej=204n   pdej=204n   $ as Nqdn
Nholdqn   q       qb      vss     vss  nmos_slvt l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ holding inverter, minimum size
Nholdqp   q       qb      vdd     vdd  pmos_slvt l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ holding inverter, minimum size
Nholdbn   qb      q       vss     vss  nmos_slvt l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ holding inverter, minimum size
Nholdbp   qb      q       vdd     vdd  pmos_slvt l=20n nfin=1  asej=918a    adej=918a    psej=68n    pdej=68n    $ holding inverter, minimum size

* The operating point starts from the reset state with q = 0. At -20 C on slow
* devices, gmin and source stepping otherwise failed and every node read nan
* in some decks of the comparator bench: the super-low-threshold latch and the
* SR stage's holding pair give the homotopy more than one state to fall into.
.nodeset v(outl)={vdd} v(outr)={vdd} v(dl)={vdd} v(dr)={vdd}
.nodeset v(setl)=0 v(setr)=0 v(setlb)={vdd} v(setrb)={vdd} v(q)=0 v(qb)={vdd}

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
Cwsetlb   setlb   vss  {cwire}
Cwsetrb   setrb   vss  {cwire}
Cwtb5     tb5     vss  {cwire}
Cwtb4     tb4     vss  {cwire}
Cwtb3     tb3     vss  {cwire}
Cwtb2     tb2     vss  {cwire}
Cwtb1     tb1     vss  {cwire}
Cwtb0     tb0     vss  {cwire}
Cwbit2    bit2    vss  {cwire}
Cwbit1    bit1    vss  {cwire}
Cwbit0    bit0    vss  {cwire}
Cwauxl    auxl    vss  {cwire}
Cwauxr    auxr    vss  {cwire}
Cww5l     w5l     vss  {cwire}
Cww5r     w5r     vss  {cwire}
Cww4l     w4l     vss  {cwire}
Cww4r     w4r     vss  {cwire}
Cww3l     w3l     vss  {cwire}
Cww3r     w3r     vss  {cwire}

.ends adc_cmp
