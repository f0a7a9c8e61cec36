* ==============================================================================
* ctle_pk.sp : stand-in peaking path, linear transconductor
* ==============================================================================
* Zero at 2.85 GHz and pole at 30 GHz by an RC divider (0.0953 at dc), then
* 7.77 mS x 10^((pkg - 4) x 1.5 dB / 20) into the summer, so the path's gain
* with the stand-in summer (2 x 500 ohm) is 0.74 at dc for pkg = 4.

.subckt ctle_pk inp inn sump sumn pkg2 pkg1 pkg0 ngm vdd vss
Ein   a    vss  inp  inn  1
R1    a    b    10k
C1    a    b    5.58f
R2    b    vss  1.053k
Bpk   sumn sump I = 7.77m * v(b, vss)
+     * pow(10, ((4*v(pkg2) + 2*v(pkg1) + v(pkg0)) / v(vdd, vss) - 4) * 0.075)
Cin   inp  vss  10f
Cinn  inn  vss  10f
.ends ctle_pk
