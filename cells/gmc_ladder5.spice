* gmc_ladder5 fifth-order Butterworth Gm-C ladder with a 10 kHz range
.subckt gmc_ladder5 inp inn outp outn vcm iref trim2 trim1 trim0 range vdd vss

* bias tree and range lines
xbias iref vbn vbnc vbp vbpc vdd vss gmc_bias
xrange range rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_range

* input transconductor 2G, two cells steered by node 1
xgin1 inp inn v1p v1n cmc1 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range
xgin2 inp inn v1p v1n cmc1 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* integrators, each node's CMFB output joined to its cells' control line
xint1 v1p v1n v2p v2n vcm cmc1 cmc1 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_int5_1
xint2 v2p v2n v1p v1n v3p v3n vcm cmc2 cmc2 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_int5_2
xint3 v3p v3n v2p v2n v4p v4n vcm cmc3 cmc3 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_int5_3
xint4 v4p v4n v3p v3n v5p v5n vcm cmc4 cmc4 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_int5_4
xint5 v5p v5n v4p v4n vcm cmc5 cmc5 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_int5_5

* trim banks, each unit 0.083 of its node's capacitance at code 0
xtrim1 v1p v1n vcm trim2 trim1 trim0 vdd vss gmc_trim5 cu=20.8u sw=1.86u
xtrim2 v2p v2n vcm trim2 trim1 trim0 vdd vss gmc_trim5 cu=23.8u sw=2.44u
xtrim3 v3p v3n vcm trim2 trim1 trim0 vdd vss gmc_trim5 cu=26.45u sw=3u
xtrim4 v4p v4n vcm trim2 trim1 trim0 vdd vss gmc_trim5 cu=23.8u sw=2.44u
xtrim5 v5p v5n vcm trim2 trim1 trim0 vdd vss gmc_trim5 cu=14.7u sw=1u

* output buffer, keeps the ADC load off node 5
xbuf v5p v5n outp outn vbn vbnc vbp vbpc vdd vss gmc_buf
.ends
