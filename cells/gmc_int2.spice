* gmc_int2 node 2 integrator
.subckt gmc_int2 v2p v2n v1p v1n v3p v3n vcm cmc_amp cmc vbn vbnc vbp vbpc vdd vss

* coupling from node 1
xg12 v1p v1n v2p v2n cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* coupling from node 3, crossed
xg32 v3p v3n v2n v2p cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* common mode of node 2
xcmfb v2p v2n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating
xc2a v2p v2n cap_cmim w=51.34u l=51.34u ; half of 7.92 pF, set with xc1 and xc3 for the 1:2:1 Butterworth ratio of the whole nodes
xc2b v2n v2p cap_cmim w=51.34u l=51.34u ; other half the other way round, so each side carries half the bottom plates
.ends
