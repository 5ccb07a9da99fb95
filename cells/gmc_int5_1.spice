* gmc_int5_1 node 1 integrator
.subckt gmc_int5_1 v1p v1n v2p v2n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* source termination, two cells, V1 fed back crossed
xgt1a v1p v1n v1n v1p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range
xgt1b v1p v1n v1n v1p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* coupling from node 2, crossed
xg21 v2p v2n v1n v1p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 1, two amplifiers in parallel
* cmc of node 1 drives the output sources of five cells, the input cells
* included, and with one amplifier the pole of its diode left the loop
* 49.9 degrees of margin at tt in the 50 kHz range. Two double the diode's
* transconductance on the same gates.
xcmfb v1p v1n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb
xcmfb2 v1p v1n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* compensate the common-mode loop
* The output sources carry a fifth of their current in the 10 kHz range, where
* the amplifiers' own Miller capacitors alone left 38 degrees at tt. The main
* capacitor gives back the 0.5 pF that these add across the node.
xcc1p v1p cmc_amp cap_cmim w=26u l=26u ; 1.0 pF, doubles the two amplifiers' own 1 pF a side
xcc1n v1n cmc_amp cap_cmim w=26u l=26u ; matches xcc1p

* main capacitor, floating
xc1 v1p v1n cap_cmim w=67.6u l=67.6u ; 6.85 pF, node 1 at half the prototype's voltage takes twice g1

* common-mode capacitors
* The rppd string and the input wells of every cell load its sources, so a
* cell turns a common-mode step at its inputs into output current. In the
* 10 kHz range the CMFB is five times weaker, and without these capacitors
* the common mode of neighbouring nodes fed each other into an oscillation.
xcm1p v1p vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, twice the least that held the whole ladder still at tt
xcm1n v1n vss cap_cmim w=18.3u l=18.3u ; matches xcm1p

* node wiring estimate
xw1p v1p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw1n v1n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
