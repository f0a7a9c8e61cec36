* ==============================================================================
* clk_buf.sp : one clock phase for a slice and the deserialiser
* ==============================================================================

.subckt clk_buf ck ckc ckd vdd vss

* input stage
Nin_n     ckb     ck      vss     vss  nmos_lvt  l=20n nfin=3     $ 3 fins: small load on the 50 ohm clock line, fanout 7 to the drivers
Nin_p     ckb     ck      vdd     vdd  pmos_lvt  l=20n nfin=3     $ as the n side, near-symmetric edges

* comparator clock driver
Ncmp_n    ckc     ckb     vss     vss  nmos_lvt  l=20n nfin=12    $ 12 fins: clock pins of 7 comparators, 98 fins, fanout about 4
Ncmp_p    ckc     ckb     vdd     vdd  pmos_lvt  l=20n nfin=12    $ as the n side

* deserialiser clock driver
Ndes_n    ckd     ckb     vss     vss  nmos_lvt  l=20n nfin=8     $ 8 fins: about 16 flip-flop clock pins
Ndes_p    ckd     ckb     vdd     vdd  pmos_lvt  l=20n nfin=8     $ as the n side

* wire loads
Cwck      ck      vss  {cwire}
Cwckb     ckb     vss  {cwire}
Cwckc     ckc     vss  {cwire}
Cwckd     ckd     vss  {cwire}
Cwvdd     vdd     vss  {cwire}

.ends clk_buf
