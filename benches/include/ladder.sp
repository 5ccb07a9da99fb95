* ladder with its pins driven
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

xdut inp inn outp outn vcm iref trim2 trim1 trim0 vdd 0 gmc_ladder

* find every operating point by a 150 us transient from rest, in steps of at
* most 50 ns (about twice the 73.0 us that the slowest node common mode, the
* output or the supply current took to settle from rest, at ff_hot in the
* opsettle row; 100 ns steps stopped with a time step too small in one
* mismatch sample)
* Newton and gmin stepping throw the kit's MOS and rppd devices to kilovolt
* iterates, where the rppd chains pinch off and float, and a transient after
* failed stepping starts from that state. Every reset drops this setting, so
* each reset in the benches repeats it.
.control
optran 0 0 0 50n 150u 0
.endc
