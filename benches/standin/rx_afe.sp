* ==============================================================================
* rx_afe.sp : stand-in front end, as the cell parent
* ==============================================================================

.subckt rx_afe padp padn outp outn
+ refp6 refp5 refp4 refp3 refp2 refp1 refp0
+ refn6 refn5 refn4 refn3 refn2 refn1 refn0
+ pkg2 pkg1 pkg0 fc1 fc0 lfg3 lfg2 lfg1 lfg0
+ os5 os4 os3 os2 os1 os0 zero_en iref vdd vss

* pads and termination
Xpadp  padp  vss  rx_pad
Xpadn  padn  vss  rx_pad
Xterm  padp  padn ctlep ctlen vcm zero_en vss  rx_term

* peaking path
Xpk    ctlep ctlen sump sumn pkg2 pkg1 pkg0 ngm vdd vss  ctle_pk

* low-pass path
Xlpf   ctlep ctlen lpp lpn fc1 fc0 ngm vdd vss  ctle_lpf
Xvga   lpp   lpn  sump sumn lfg3 lfg2 lfg1 lfg0 ngm vcm vdd vss  ctle_lfvga

* summer
Xsum   sump  sumn outp outn os5 os4 os3 os2 os1 os0 nb vdd vss  ctle_sum

* bias and ladder
Xbias  iref  nb   ngm vcm ib vdd vss  bias
Xlad   refp6 refp5 refp4 refp3 refp2 refp1 refp0
+      refn6 refn5 refn4 refn3 refn2 refn1 refn0 outp outn ib vdd vss  adc_ladder

.ends rx_afe
