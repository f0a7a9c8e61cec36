* ==============================================================================
* ctle_lpf.sp : low-pass path filter, gm-C corner 14 to 110 MHz
* ==============================================================================
* A degenerated pair turns the pad voltage into current on nodes fp and fn,
* where a fixed capacitance meets PMOS loads. At dc every load is a diode, so
* the loads absorb any offset current. In the signal band the loads whose gate
* sits on the servo node q are current sources, and the pole is the
* transconductance of the loads that fc connects as diodes over the
* capacitance: 5, 15, 37 and 80 of 96 fins for codes 3 to 0 (14, 28, 56 and
* 110 MHz at tt). At code 3 the diodes give about half of the pole's
* conductance, the output conductance of the pair and the loads the rest. The
* loads' current comes from ngm, so the pole follows 1/(R C) as the peaking
* zero does. The capacitance's branch lifts the integrator's gain by 1.8
* between 0.3 and 0.54 GHz, which takes out the line's excess loss at low
* frequencies, and puts a zero near 5.7 GHz that lines the low-pass pulse up
* with the peaking path's. Three ac-coupled differential stages then add
* gain. Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of
* perimeter to either side, the 27 nm fin pitch by the 34 nm between 20 nm
* gates at 54 nm pitch.

.subckt ctle_lpf inp inn lpp lpn fc1 fc0 ngm vdd vss

* ------------------------------------------------------------------------------
* Corner decoder
* ------------------------------------------------------------------------------
* t1 = fc1 or fc0 and t3 = fc1 and fc0, with fc1b, give the three groups'
* gate switches their levels.

Nor1   norm  fc1   vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nor2   t1b   fc0   norm  vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nor3   t1b   fc1   vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic
Nor4   t1b   fc0   vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic
Nti1   t1    t1b   vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nti2   t1    t1b   vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic
Nan1   t3b   fc1   vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nan2   t3b   fc0   vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nan3   t3b   fc1   nandm vss  nmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nan4   nandm fc0   vss   vss  nmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nti3   t3    t3b   vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nti4   t3    t3b   vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic
Nfi1   fc1b  fc1   vdd   vdd  pmos_lvt  l=20n nfin=2   asej=1836a adej=1836a psej=136n pdej=136n      $ static logic
Nfi2   fc1b  fc1   vss   vss  nmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ static logic

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------

Nip    fn    inp   sp    vss  nmos_lvt  l=20n nfin=96  asej=88128a adej=88128a psej=6528n pdej=6528n  $ 0.63 uA a fin, gm Rd / 2 near 6: linear on the pad's peak
Nin    fp    inn   sn    vss  nmos_lvt  l=20n nfin=96  asej=88128a adej=88128a psej=6528n pdej=6528n  $ as Nip
Ntp    sp    ngm   vss   vss  nmos_lvt  l=20n nfin=12  asej=11016a adej=11016a psej=816n pdej=816n    $ 60 uA at 5 uA a fin
Ntn    sn    ngm   vss   vss  nmos_lvt  l=20n nfin=12  asej=11016a adej=11016a psej=816n pdej=816n    $ as Ntp
Rd     sp    sn    {7.5k*rfac}                                  $ 0.45 V at 60 uA, linear over the pad's peak

* ------------------------------------------------------------------------------
* Loads and pole
* ------------------------------------------------------------------------------
* 96 fins a side at 0.63 uA a fin, whose low vsg leaves the input pair its
* drain headroom at ss_cold. A group's gate goes to its own drain (a
* diode in the signal band) or to q (a current source); both sit at the same
* dc level, so fc moves no operating point.

Nldp   fp    fp    vdd   vdd  pmos_slvt l=20n nfin=5   asej=4590a adej=4590a psej=340n pdej=340n      $ always a diode: 14 MHz with Cf
Nl2p   fp    dg2p  vdd   vdd  pmos_slvt l=20n nfin=10  asej=9180a adej=9180a psej=680n pdej=680n      $ diode for fc 0 to 2: 15 fins, 28 MHz
Nl1p   fp    dg1p  vdd   vdd  pmos_slvt l=20n nfin=22  asej=20196a adej=20196a psej=1496n pdej=1496n  $ diode for fc 0 and 1: 37 fins, 56 MHz
Nl0p   fp    dg0p  vdd   vdd  pmos_slvt l=20n nfin=43  asej=39474a adej=39474a psej=2924n pdej=2924n  $ diode for fc 0: 80 fins, 110 MHz
Nlsp   fp    qp    vdd   vdd  pmos_slvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n  $ a current source at every fc
Nd2p   dg2p  t3    fp    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Ns2p   dg2p  t3b   qp    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Nd1p   dg1p  fc1   fp    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Ns1p   dg1p  fc1b  qp    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Nd0p   dg0p  t1    fp    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Ns0p   dg0p  t1b   qp    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Rqp    fp    qp    {400k*rfac}                                  $ servo, 6.4 us with Cqp
Cqp    qp    vdd   {16p*cfac}

Nldn   fn    fn    vdd   vdd  pmos_slvt l=20n nfin=5   asej=4590a adej=4590a psej=340n pdej=340n      $ as Nldp
Nl2n   fn    dg2n  vdd   vdd  pmos_slvt l=20n nfin=10  asej=9180a adej=9180a psej=680n pdej=680n      $ as Nl2p
Nl1n   fn    dg1n  vdd   vdd  pmos_slvt l=20n nfin=22  asej=20196a adej=20196a psej=1496n pdej=1496n  $ as Nl1p
Nl0n   fn    dg0n  vdd   vdd  pmos_slvt l=20n nfin=43  asej=39474a adej=39474a psej=2924n pdej=2924n  $ as Nl0p
Nlsn   fn    qn    vdd   vdd  pmos_slvt l=20n nfin=16  asej=14688a adej=14688a psej=1088n pdej=1088n  $ as Nlsp
Nd2n   dg2n  t3    fn    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Ns2n   dg2n  t3b   qn    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Nd1n   dg1n  fc1   fn    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Ns1n   dg1n  fc1b  qn    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Nd0n   dg0n  t1    fn    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Ns0n   dg0n  t1b   qn    vdd  pmos_lvt  l=20n nfin=1   asej=918a adej=918a psej=68n pdej=68n          $ gate switch, no dc current
Rqn    fn    qn    {400k*rfac}
Cqn    qn    vdd   {16p*cfac}

* The servo's corner (25 kHz) times the ratio of all loads to the diode loads
* (19 at fc 3), 0.47 MHz, must stay far below the filter's corner, or the
* servo cuts into the band. Keep Rqp small: the loads' gate leakage (a few nA)
* flows through it, and with 8 M it held q 50 mV below fp, which starved the
* diode loads; 400 k leaves about 2 mV.
Cf     fp    fz    {900f*cfac}                                  $ 1.8 pF a side for the differential mode
Rz1    fz    fy    {262*rfac}                                   $ shelf from 0.3 GHz
Cz     fz    fy    {1.125p*cfac}                                $ to 0.54 GHz, a rise of 1.8
Rz     fy    fn    {45*rfac}                                    $ zero near 5.7 GHz
Cwfy   fy    vss   {cwire}

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------
* Differential pairs, ac-coupled at 0.1 MHz, gains about 3, 3 and 4.4. Their gates
* stand at gb, a replica of a stage's output common mode, so each pair's
* drain stands one gate-source voltage above its source at every corner. The
* pairs run at 0.62 uA a fin, near weak inversion, where gm follows the ngm
* current and the gain is close to a ratio of resistors over rfac; at 1.25 uA
* a fin it followed only the square root at ss_hot, and at 0.31 uA a fin the
* three stages delayed the low-pass pulse by 140 ps at 1 GHz. As
* pseudo-differential stages they amplified the common mode as much as the
* signal, and an lf_gain step's kick on ngm swung lpp and lpn by 0.45 V.

Rgb    vdd   gb    {33.4k*rfac}                                 $ 5 uA gives a stage's 0.167 V drop
Ngb    gb    ngm   vss   vss  nmos_lvt  l=20n nfin=1   asej=918a    adej=918a    psej=68n    pdej=68n    $ 5 uA at tt
Cgb    gb    vss   {1p*cfac}

* first stage
Ccap   fp    ap    {800f*cfac}
Ccan   fn    an    {800f*cfac}
Rbap   ap    gb    {2meg*rfac}
Rban   an    gb    {2meg*rfac}
Nap    on    ap    ta    vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ 20 uA at 0.62 uA a fin
Nan    op    an    ta    vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ 20 uA at 0.62 uA a fin
Nta    ta    ngm   vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ 40 uA at 5 uA a fin
Rlap   vdd   op    {5.5k*rfac}                                  $ 0.11 V drop at tt
Rlan   vdd   on    {5.5k*rfac}

* second stage
Ccbp   op    bp    {800f*cfac}
Ccbn   on    bn    {800f*cfac}
Rbbp   bp    gb    {2meg*rfac}
Rbbn   bn    gb    {2meg*rfac}
Nbp    mn    bp    tb    vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ as Nap
Nbn    mp    bn    tb    vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ as Nap
Ntb    tb    ngm   vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ as Nta
Rlbp   vdd   mp    {5.5k*rfac}
Rlbn   vdd   mn    {5.5k*rfac}

* third stage, into the transconductor's gates
Cccp   mp    cp    {800f*cfac}
Cccn   mn    cn    {800f*cfac}
Rbcp   cp    gb    {2meg*rfac}
Rbcn   cn    gb    {2meg*rfac}
Ncp    lpn   cp    tc    vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ as Nap
Ncn    lpp   cn    tc    vss  nmos_lvt  l=20n nfin=32  asej=29376a  adej=29376a  psej=2176n  pdej=2176n  $ as Nap
Ntc    tc    ngm   vss   vss  nmos_lvt  l=20n nfin=8   asej=7344a   adej=7344a   psej=544n   pdej=544n   $ as Nta
Rlcp   vdd   lpp   {8.35k*rfac}                                 $ 0.167 V drop, and the stage's input within a third of its range
Rlcn   vdd   lpn   {8.35k*rfac}
* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cwinp    inp    vss  {cwire}
Cwinn    inn    vss  {cwire}
Cwlpp    lpp    vss  {cwire}
Cwlpn    lpn    vss  {cwire}
Cwfc1    fc1    vss  {cwire}
Cwfc0    fc0    vss  {cwire}
Cwngm    ngm    vss  {cwire}
Cwvdd    vdd    vss  {cwire}
Cwnorm   norm   vss  {cwire}
Cwt1b    t1b    vss  {cwire}
Cwt1     t1     vss  {cwire}
Cwt3b    t3b    vss  {cwire}
Cwnandm  nandm  vss  {cwire}
Cwt3     t3     vss  {cwire}
Cwfc1b   fc1b   vss  {cwire}
Cwsp     sp     vss  {cwire}
Cwsn     sn     vss  {cwire}
Cwfp     fp     vss  {cwire}
Cwfn     fn     vss  {cwire}
Cwfz     fz     vss  {cwire}
Cwqp     qp     vss  {cwire}
Cwqn     qn     vss  {cwire}
Cwdg2p   dg2p   vss  {cwire}
Cwdg1p   dg1p   vss  {cwire}
Cwdg0p   dg0p   vss  {cwire}
Cwdg2n   dg2n   vss  {cwire}
Cwdg1n   dg1n   vss  {cwire}
Cwdg0n   dg0n   vss  {cwire}
Cwap     ap     vss  {cwire}
Cwan     an     vss  {cwire}
Cwop     op     vss  {cwire}
Cwon     on     vss  {cwire}
Cwbp     bp     vss  {cwire}
Cwbn     bn     vss  {cwire}
Cwmp     mp     vss  {cwire}
Cwmn     mn     vss  {cwire}
Cwcp     cp     vss  {cwire}
Cwcn     cn     vss  {cwire}
Cwta     ta     vss  {cwire}
Cwtb     tb     vss  {cwire}
Cwtc     tc     vss  {cwire}
Cwgb     gb     vss  {cwire}

.ends ctle_lpf
