* gmc_int5_4 node 4 integrator
.subckt gmc_int5_4 v4p v4n v3p v3n v5p v5n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* coupling from node 3
xg34 v3p v3n v4p v4n cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* coupling from node 5, crossed
xg54 v5p v5n v4n v4p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 4
xcmfb v4p v4n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* compensate the common-mode loop
* The output sources carry a fifth of their current in the 10 kHz range, where
* the amplifier's own Miller capacitors alone left 50 degrees at tt. The main
* capacitor gives back the 0.25 pF that these add across the node.
xcc4p v4p cmc_amp cap_cmim w=18.3u l=18.3u ; 0.5 pF, doubles the amplifier's own 0.5 pF a side
xcc4n v4n cmc_amp cap_cmim w=18.3u l=18.3u ; matches xcc4p

* main capacitor, floating
xc4 v4p v4n cap_cmim w=80.2u l=80.2u ; 9.66 pF for g4 = 1.618

* common-mode capacitors
* The rppd string and the input wells of every cell load its sources, so a
* cell turns a common-mode step at its inputs into output current. In the
* 10 kHz range the CMFB is five times weaker, and without these capacitors
* the common mode of neighbouring nodes fed each other into an oscillation.
xcm4p v4p vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, twice the least that held the whole ladder still at tt
xcm4n v4n vss cap_cmim w=18.3u l=18.3u ; matches xcm4p

* node wiring estimate
xw4p v4p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw4n v4n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
