* gmc_int5_3 node 3 integrator
.subckt gmc_int5_3 v3p v3n v2p v2n v4p v4n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* coupling from node 2
xg23 v2p v2n v3p v3n cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* coupling from node 4, crossed
xg43 v4p v4n v3n v3p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 3
xcmfb v3p v3n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating
xc3 v3p v3n cap_cmim w=90.7u l=90.7u ; 12.3 pF for g3 = 2

* node wiring estimate
xw3p v3p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw3n v3n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
