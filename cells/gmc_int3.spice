* gmc_int3 node 3 integrator
.subckt gmc_int3 v3p v3n v2p v2n vcm cmc_amp cmc vbn vbnc vbp vbpc vdd vss

* coupling from node 2
xg23 v2p v2n v3p v3n cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* load termination, V3 fed back crossed
xgt3 v3p v3n v3n v3p cmc vbn vbnc vbp vbpc vdd vss gmc_gm

* common mode of node 3, its output joined to cmc in gmc_ladder
xcmfb v3p v3n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* main capacitor, floating, in two anti-parallel halves
xc3a v3p v3n cap_cmim w=36.06u l=36.06u ; half of 3.91 pF, as node 1, since the buffer input adds little
xc3b v3n v3p cap_cmim w=36.06u l=36.06u ; reversed, so each side of the node carries one top and one bottom plate
.ends
