* gmc_int3 node 3 integrator
.subckt gmc_int3 v3p v3n v2p v2n vcm vbn vbnc vbp vbpc vdd vss

* coupling from node 2
xg23 v2p v2n v3p v3n cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* load termination, V3 fed back crossed
xgt3 v3p v3n v3n v3p cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* common mode of node 3
xcmfb v3p v3n vcm cmc vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating
xc3 v3p v3n cap_cmim w=51u l=51u ; 3.91 pF, as node 1, since the buffer input adds little

* node wiring estimate
xw3p v3p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw3n v3n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
