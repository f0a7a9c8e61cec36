* ==============================================================================
* adc_cmp.sp : stand-in clocked comparator with SR latch
* ==============================================================================
* The decision node takes the input during a window of about 4 ps after clk
* rises, then regenerates (5 ps) until clk falls, and is reset while clk is
* low. The latch sets on a decision beyond 0.2 V and holds otherwise. Trim
* adds (code - 32) x 3 mV to the threshold, and cal_en shorts the signal
* input onto the reference pair.

.subckt adc_cmp vip vin vrp vrn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 cal_en vdd vss

* aperture window
Bsq   sq   vss  V = v(vdd, vss) * 0.5 * (1 + tanh((v(clk, vss) - 0.5*v(vdd, vss)) / 0.03))
Rlag  sq   lag  1k
Clag  lag  vss  5f

* decision
Bdec  vss  dn   I = v(sq, vss) / v(vdd, vss) * (1 - v(lag, vss) / v(vdd, vss)) * 2m
+     * (v(vip, vin) * (1 - v(cal_en, vss) / v(vdd, vss))
+        + v(vrp, vrn) * v(cal_en, vss) / v(vdd, vss) - v(vrp, vrn)
+        - 3m * ((32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2)
+                 + 2*v(trim1) + v(trim0)) / v(vdd, vss) - 32))
+     + v(sq, vss) / v(vdd, vss) * (0.2m * 0.1 * tanh(v(dn, vss) / 0.1) - 0.05m * v(dn, vss))
+     - (1 - v(sq, vss) / v(vdd, vss)) * 1m * v(dn, vss)
Cdn   dn   vss  1f

* latch
Blat  vss  ql   I = 1m * (0.5 * (1 + tanh((v(dn, vss) - 0.2) / 0.02)) * (v(vdd, vss) - v(ql, vss))
+                     - 0.5 * (1 + tanh((-v(dn, vss) - 0.2) / 0.02)) * v(ql, vss))
+     + 0.1m * (v(vdd, vss) * 0.5 * (1 + tanh((v(ql, vss) - 0.5*v(vdd, vss)) / 0.03)) - v(ql, vss))
Cql   ql   vss  1f
Eq    qi   vss  ql   vss  1
Bqb   qbi  vss  V = v(vdd, vss) - v(ql, vss)
Rq    qi   q    200
Rqb   qbi  qb   200

* input loads
Cvip  vip  vss  1f
Cvin  vin  vss  1f
Cclk  clk  vss  2f
.ends adc_cmp
