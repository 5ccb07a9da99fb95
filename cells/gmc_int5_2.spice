* gmc_int5_2 node 2 integrator
.subckt gmc_int5_2 v2p v2n v1p v1n v3p v3n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* coupling from node 1, two cells for the half-voltage node
xg12a v1p v1n v2p v2n cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range
xg12b v1p v1n v2p v2n cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* coupling from node 3, crossed
xg32 v3p v3n v2n v2p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 2
xcmfb v2p v2n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* compensate the common-mode loop
* The output sources carry a fifth of their current in the 10 kHz range, where
* the amplifier's own Miller capacitors alone left 43 degrees at tt. The main
* capacitor gives back the 0.25 pF that these add across the node.
xcc2p v2p cmc_amp cap_cmim w=18.3u l=18.3u ; 0.5 pF, doubles the amplifier's own 0.5 pF a side
xcc2n v2n cmc_amp cap_cmim w=18.3u l=18.3u ; matches xcc2p

* main capacitor, floating
xc2 v2p v2n cap_cmim w=80.2u l=80.2u ; 9.66 pF for g2 = 1.618

* common-mode capacitors
* The rppd string and the input wells of every cell load its sources, so a
* cell turns a common-mode step at its inputs into output current. In the
* 10 kHz range the CMFB is five times weaker, and without these capacitors
* the common mode of neighbouring nodes fed each other into an oscillation.
xcm2p v2p vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, twice the least that held the whole ladder still at tt
xcm2n v2n vss cap_cmim w=18.3u l=18.3u ; matches xcm2p

* node wiring estimate
xw2p v2p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw2n v2n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
