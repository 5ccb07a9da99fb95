* gmc_int5_3 node 3 integrator
.subckt gmc_int5_3 v3p v3n v2p v2n v4p v4n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* coupling from node 2
xg23 v2p v2n v3p v3n cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* coupling from node 4, crossed
xg43 v4p v4n v3n v3p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 3
xcmfb v3p v3n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* compensate the common-mode loop
* The output sources carry a fifth of their current in the 10 kHz range, where
* the amplifier's own Miller capacitors alone left 50 degrees at tt. The main
* capacitor gives back the 0.25 pF that these add across the node.
xcc3p v3p cmc_amp cap_cmim w=18.3u l=18.3u ; 0.5 pF, doubles the amplifier's own 0.5 pF a side
xcc3n v3n cmc_amp cap_cmim w=18.3u l=18.3u ; matches xcc3p

* main capacitor, floating
xc3 v3p v3n cap_cmim w=89.6u l=89.6u ; 12.05 pF for g3 = 2

* common-mode capacitors
* The rppd string and the input wells of every cell load its sources, so a
* cell turns a common-mode step at its inputs into output current. In the
* 10 kHz range the CMFB is five times weaker, and without these capacitors
* the common mode of neighbouring nodes fed each other into an oscillation.
xcm3p v3p vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, twice the least that held the whole ladder still at tt
xcm3n v3n vss cap_cmim w=18.3u l=18.3u ; matches xcm3p

* node wiring estimate
xw3p v3p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw3n v3n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
