* ==============================================================================
* adc_slice.sp : stand-in slice of seven comparators
* ==============================================================================

.subckt adc_slice vip vin
+ refp6 refp5 refp4 refp3 refp2 refp1 refp0
+ refn6 refn5 refn4 refn3 refn2 refn1 refn0
+ clk q6 q5 q4 q3 q2 q1 q0
+ qb6 qb5 qb4 qb3 qb2 qb1 qb0
+ t6_5 t6_4 t6_3 t6_2 t6_1 t6_0
+ t5_5 t5_4 t5_3 t5_2 t5_1 t5_0
+ t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0
+ cal_en vdd vss

Xc6  vip vin refp6 refn6 clk q6 qb6 t6_5 t6_4 t6_3 t6_2 t6_1 t6_0 cal_en vdd vss  adc_cmp
Xc5  vip vin refp5 refn5 clk q5 qb5 t5_5 t5_4 t5_3 t5_2 t5_1 t5_0 cal_en vdd vss  adc_cmp
Xc4  vip vin refp4 refn4 clk q4 qb4 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 cal_en vdd vss  adc_cmp
Xc3  vip vin refp3 refn3 clk q3 qb3 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 cal_en vdd vss  adc_cmp
Xc2  vip vin refp2 refn2 clk q2 qb2 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 cal_en vdd vss  adc_cmp
Xc1  vip vin refp1 refn1 clk q1 qb1 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 cal_en vdd vss  adc_cmp
Xc0  vip vin refp0 refn0 clk q0 qb0 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 cal_en vdd vss  adc_cmp

.ends adc_slice
