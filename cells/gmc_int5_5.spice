* gmc_int5_5 node 5 integrator
.subckt gmc_int5_5 v5p v5n v4p v4n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss

* coupling from node 4
xg45 v4p v4n v5p v5n cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* load termination, V5 fed back crossed
xgt5 v5p v5n v5n v5p cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd vss gmc_gm_range

* common mode of node 5
xcmfb v5p v5n vcm cmc_amp vbn vbnc vbp vbpc vdd vss gmc_cmfb

* compensate the common-mode loop
* The output sources carry a fifth of their current in the 10 kHz range, where
* the amplifier's own Miller capacitors alone left 44 degrees at tt. The main
* capacitor gives back the 0.25 pF that these add across the node.
xcc5p v5p cmc_amp cap_cmim w=18.3u l=18.3u ; 0.5 pF, doubles the amplifier's own 0.5 pF a side
xcc5n v5n cmc_amp cap_cmim w=18.3u l=18.3u ; matches xcc5p

* main capacitor, floating
xc5 v5p v5n cap_cmim w=46.8u l=46.8u ; 3.29 pF for g5 = 0.618, the buffer input adds little

* common-mode capacitors
* The rppd string and the input wells of every cell load its sources, so a
* cell turns a common-mode step at its inputs into output current. In the
* 10 kHz range the CMFB is five times weaker, and without these capacitors
* the common mode of neighbouring nodes fed each other into an oscillation.
xcm5p v5p vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, twice the least that held the whole ladder still at tt
xcm5n v5n vss cap_cmim w=18.3u l=18.3u ; matches xcm5p

* node wiring estimate
xw5p v5p vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
xw5n v5n vss cap_cmim w=4u l=4u ; 24 fF wiring estimate
.ends
