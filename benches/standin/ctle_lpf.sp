* ==============================================================================
* ctle_lpf.sp : stand-in low-pass filter, corner 400 to 50 MHz
* ==============================================================================
* Codes 0 to 3 give 400, 200, 100 and 50 MHz, as the cell. The stand-in path
* was fitted at 100 MHz (code 2). lpp - lpn is the filtered input, centred on
* vss.

.subckt ctle_lpf inp inn lpp lpn fc1 fc0 ngm vdd vss
Ein   a    vss  inp  inn  1
Bint  vss  y    I = (v(a, vss) - v(y, vss)) * 6.2832 * 1p
+     * 400e6 / pow(2, (2*v(fc1) + v(fc0)) / v(vdd, vss))
Cy    y    vss  1p
Elp   lpp  vss  y    vss  0.5
Eln   lpn  vss  y    vss  -0.5
Cin   inp  vss  5f
Cinn  inn  vss  5f
.ends ctle_lpf
