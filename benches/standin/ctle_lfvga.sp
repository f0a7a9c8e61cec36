* ==============================================================================
* ctle_lfvga.sp : stand-in low-frequency gain, 16 codes of 0.8 dB
* ==============================================================================
* 7.51 mS at code 8, so the low-pass path's dc gain with the stand-in summer
* is 7.5 at code 8, which flattens the channel at the 100 MHz corner (fc = 2).

.subckt ctle_lfvga lpp lpn sump sumn lfg3 lfg2 lfg1 lfg0 ngm vcm vdd vss
Blf   sumn sump I = 7.51m * v(lpp, lpn)
+     * pow(10, ((8*v(lfg3) + 4*v(lfg2) + 2*v(lfg1) + v(lfg0)) / v(vdd, vss) - 8) * 0.04)
.ends ctle_lfvga
