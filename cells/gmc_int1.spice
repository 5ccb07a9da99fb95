* gmc_int1 node 1 integrator
.subckt gmc_int1 v1p v1n v2p v2n vcm cmc_amp cmc vbn vbnc vbp vbpc vdd vss

* source termination, V1 fed back crossed
xgt1 v1p v1n v1n v1p cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* coupling from node 2, crossed
xg21 v2p v2n v1n v1p cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* common mode of node 1, its output joined to cmc in gmc_ladder, which also steers the two input cells
xcmfb v1p v1n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating, in two anti-parallel halves
xc1a v1p v1n cap_cmim w=36.06u l=36.06u ; half of the 51u square of 3.91 pF, set with the ac bench so that code 3 lands on 50 kHz at tt
xc1b v1n v1p cap_cmim w=36.06u l=36.06u ; reversed, so each side of the node carries one top and one bottom plate
.ends
