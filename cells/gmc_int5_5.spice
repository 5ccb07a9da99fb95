* gmc_int5_5 node 5 integrator
.subckt gmc_int5_5 v5p v5n v4p v4n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* coupling from node 4
xg45 v4p v4n v5p v5n cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* load termination, V5 fed back crossed
xgt5 v5p v5n v5n v5p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 5
xcmfb v5p v5n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating
xc5 v5p v5n cap_cmim w=48.6u l=48.6u ; 3.54 pF for g5 = 0.618, the buffer input adds little

* node wiring estimate
xw5p v5p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw5n v5n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
