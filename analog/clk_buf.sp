* ==============================================================================
* clk_buf.sp : one clock phase for a slice and the deserialiser
* ==============================================================================
* Each fin adds 918 nm2 (918a) of junction area and 68 nm (68n) of perimeter
* to either side, the 27 nm fin pitch by the 34 nm between 20 nm gates at
* 54 nm pitch (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4).

.subckt clk_buf ck ckc ckd vdd vss

* input stage
Nin_n     ckb     ck      vss     vss  nmos_lvt  l=20n nfin=6   asej=5508a  adej=5508a  psej=408n pdej=408n   $ 6 fins: small load on the 50 ohm clock line, fanout about 5 to the drivers
Nin_p     ckb     ck      vdd     vdd  pmos_lvt  l=20n nfin=6   asej=5508a  adej=5508a  psej=408n pdej=408n   $ as the n side, near-symmetric edges

* comparator clock driver
Ncmp_n    ckc     ckb     vss     vss  nmos_lvt  l=20n nfin=20  asej=18360a adej=18360a psej=1360n pdej=1360n $ 20 fins: clock pins of 7 comparators, 140 fins, fanout about 4
Ncmp_p    ckc     ckb     vdd     vdd  pmos_lvt  l=20n nfin=20  asej=18360a adej=18360a psej=1360n pdej=1360n $ as the n side

* deserialiser clock driver
Ndes_n    ckd     ckb     vss     vss  nmos_lvt  l=20n nfin=8   asej=7344a  adej=7344a  psej=544n pdej=544n   $ 8 fins: about 16 flip-flop clock pins
Ndes_p    ckd     ckb     vdd     vdd  pmos_lvt  l=20n nfin=8   asej=7344a  adej=7344a  psej=544n pdej=544n   $ as the n side

* wire loads
Cwck      ck      vss  {cwire}
Cwckb     ckb     vss  {cwire}
Cwckc     ckc     vss  {cwire}
Cwckd     ckd     vss  {cwire}
Cwvdd     vdd     vss  {cwire}

.ends clk_buf
