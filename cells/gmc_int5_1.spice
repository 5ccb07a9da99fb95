* gmc_int5_1 node 1 integrator
.subckt gmc_int5_1 v1p v1n v2p v2n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* source termination, two cells, V1 fed back crossed
xgt1a v1p v1n v1n v1p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range
xgt1b v1p v1n v1n v1p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* coupling from node 2, crossed
xg21 v2p v2n v1n v1p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 1
xcmfb v1p v1n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating
xc1 v1p v1n cap_cmim w=70u l=70u ; 7.35 pF, node 1 at half the prototype's voltage takes twice g1

* node wiring estimate
xw1p v1p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw1n v1n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
