* gmc_int1 node 1 integrator
.subckt gmc_int1 v1p v1n v2p v2n vcm cmc vbn vbnc vbp vbpc vdd vss

* source termination, V1 fed back crossed
xgt1 v1p v1n v1n v1p cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* coupling from node 2, crossed
xg21 v2p v2n v1n v1p cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* common mode of node 1, also steers the two input cells
xcmfb v1p v1n vcm cmc vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating
xc1 v1p v1n cap_cmim w=51u l=51u ; 3.91 pF, set with the ac bench so that code 3 lands on 50 kHz at tt

* node wiring estimate
xw1p v1p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw1n v1n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
