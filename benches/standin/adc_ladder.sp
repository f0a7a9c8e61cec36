* ==============================================================================
* adc_ladder.sp : stand-in reference ladder, 40 mV steps
* ==============================================================================
* Taps (k - 3) x 20 mV either side of the summer's 0.47 V common mode.

.subckt adc_ladder refp6 refp5 refp4 refp3 refp2 refp1 refp0
+ refn6 refn5 refn4 refn3 refn2 refn1 refn0 inp inn ib vdd vss
Bp6   refp6 vss V = 0.53
Bp5   refp5 vss V = 0.51
Bp4   refp4 vss V = 0.49
Bp3   refp3 vss V = 0.47
Bp2   refp2 vss V = 0.45
Bp1   refp1 vss V = 0.43
Bp0   refp0 vss V = 0.41
Bn6   refn6 vss V = 0.41
Bn5   refn5 vss V = 0.43
Bn4   refn4 vss V = 0.45
Bn3   refn3 vss V = 0.47
Bn2   refn2 vss V = 0.49
Bn1   refn1 vss V = 0.51
Bn0   refn0 vss V = 0.53
Rib   ib    vss 100k
.ends adc_ladder
