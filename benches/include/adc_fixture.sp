* ladder fixture with the ADC's switched capacitors
.include cells/gmc_int1.spice
.include cells/gmc_int2.spice
.include cells/gmc_int3.spice
.include cells/gmc_ladder.spice
.param trim_b2=0 trim_b1=1 trim_b0=1

* common mode from the ADC, gates only
vcmsrc vcms 0 1.2
rcm vcms vcm 10k

* bench reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg

* static trim pins, following the supply so that no pin sits above it during a ramp
et2 t2s 0 vdd 0 {trim_b2}
et1 t1s 0 vdd 0 {trim_b1}
et0 t0s 0 vdd 0 {trim_b0}
rt2 t2s trim2 10k
rt1 t1s trim1 10k
rt0 t0s trim0 10k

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

xdut inp inn outp outn vcm iref trim2 trim1 trim0 vdd 0 gmc_ladder

* find every operating point by a 300 us transient from rest
* Newton and gmin stepping wander off in the rppd chains, while the transient
* settles to the point that a converged Newton run finds. Every reset drops
* this setting, so each reset in the benches repeats it.
.control
optran 0 0 0 100n 300u 0
.endc
