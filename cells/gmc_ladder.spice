* gmc_ladder third-order Butterworth Gm-C ladder
.subckt gmc_ladder inp inn outp outn vcm iref trim2 trim1 trim0 vdd vss

* bias tree
xbias iref vbn vbnc vbp vbpc vdd vss gmc_bias

* input transconductor 2G, two cells steered by node 1
xgin1 inp inn v1p v1n cmc1 vbn vbnc vbp vbpc vdd vss gmc_gm
xgin2 inp inn v1p v1n cmc1 vbn vbnc vbp vbpc vdd vss gmc_gm

* integrators
xint1 v1p v1n v2p v2n vcm cmc1 cmc1 vbn vbnc vbp vbpc vdd vss gmc_int1
xint2 v2p v2n v1p v1n v3p v3n vcm cmc2 cmc2 vbn vbnc vbp vbpc vdd vss gmc_int2
xint3 v3p v3n v2p v2n vcm cmc3 cmc3 vbn vbnc vbp vbpc vdd vss gmc_int3

* trim banks, two on node 2 for its double capacitor
xtrim1 v1p v1n vcm trim2 trim1 trim0 vdd vss gmc_trim
xtrim2a v2p v2n vcm trim2 trim1 trim0 vdd vss gmc_trim
xtrim2b v2p v2n vcm trim2 trim1 trim0 vdd vss gmc_trim
xtrim3 v3p v3n vcm trim2 trim1 trim0 vdd vss gmc_trim

* output buffer, keeps the ADC load off node 3
xbuf v3p v3n outp outn vbn vbnc vbp vbpc vdd vss gmc_buf
.ends
