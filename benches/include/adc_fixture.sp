* ladder fixture with the ADC's switched capacitors
.include benches/include/ladder.sp

* ADC reference for the reset level, its own source so that resets never reach the vcm pin
vadcref adcrefs 0 1.2
radcref adcrefs adcref 1k

* ADC sampling capacitors, 2 pF a side, each with a track and a reset switch
* The bench drives the gates trk and rst. Both switches are hv NMOS, which keep
* more than 1.4 V of gate drive over the 0.88 to 1.52 V output swing at 3.0 V.
xtrkp outp trk adcp 0 sg13_hv_nmos w=2u l=0.45u
xtrkn outn trk adcn 0 sg13_hv_nmos w=2u l=0.45u
xrstp adcp rst adcref 0 sg13_hv_nmos w=2u l=0.45u
xrstn adcn rst adcref 0 sg13_hv_nmos w=2u l=0.45u
xadcp adcp 0 cap_cmim w=36.5u l=36.5u
xadcn adcn 0 cap_cmim w=36.5u l=36.5u
