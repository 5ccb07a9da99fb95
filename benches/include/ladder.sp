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

.include benches/include/supply_filter.sp

* find every operating point by a 150 us transient from rest, in steps of at
* most 250 ns; 150 us is about twice the slowest settling from rest of a node
* common mode, the output or the circuit's supply current (the op_settle
* row, whose bench runs the same transient). The steps were 50 ns while vdd stepped at the first time point,
* because 100 and 500 ns steps then stopped with a time step too small in one
* mismatch sample each. Through the supply filter every bench and corner ran
* at 250 ns, but 500 ns still stopped the one-input-cell fault at ss_cold,
* which ran at 200, 250, 300 and 400 ns and 1 us, so a step that runs is not
* a proof that the next circuit will. Above 250 ns a run is not much faster.
* Newton and gmin stepping throw the kit's MOS and rppd devices to kilovolt
* iterates, where the rppd chains pinch off and float, and a transient after
* failed stepping starts from that state. Every reset drops this setting, so
* each reset in the benches repeats it with the same two variables, which the
* trim search reads too.
.control
set trim_op_step = 250n
set trim_op_time = 150u
optran 0 0 0 $trim_op_step $trim_op_time 0
.endc
