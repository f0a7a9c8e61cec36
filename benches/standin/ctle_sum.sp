* ==============================================================================
* ctle_sum.sp : stand-in summing load and offset DAC
* ==============================================================================
* 500 ohm to a 0.47 V common mode with a pole at 11 GHz. The offset DAC adds
* (os - 32) x 5 mV to outp - outn.

.subckt ctle_sum sump sumn outp outn os5 os4 os3 os2 os1 os0 nb vdd vss
Rlp   sump cm   500
Rln   sumn cm   500
Clp   sump vss  28.9f
Cln   sumn vss  28.9f
Bcm   cm   vss  V = 0.47
Bop   outp vss  V = v(sump, vss) + 2.5m * ((32*v(os5) + 16*v(os4) + 8*v(os3)
+     + 4*v(os2) + 2*v(os1) + v(os0)) / v(vdd, vss) - 32)
Bon   outn vss  V = v(sumn, vss) - 2.5m * ((32*v(os5) + 16*v(os4) + 8*v(os3)
+     + 4*v(os2) + 2*v(os1) + v(os0)) / v(vdd, vss) - 32)
.ends ctle_sum
