* node 1 termination cell alone, held for its local loop probe
* The loop file splits gmc_gm itself, so this fixture holds exactly one gmc_gm.
.param v1_peak=0

vsup vdd 0 {vdd}

* reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* V1 held at vcm, or at its full-scale peak near cutoff, by sources
* Node 1 is close to an AC ground at the loop's crossover of a few MHz, because
* its capacitance is about 10 pF a side, so the sources stand in for it.
vv1p v1p 0 {1.2 + v1_peak/2}
vv1n v1n 0 {1.2 - v1_peak/2}

* the termination cell, V1 fed back crossed as in gmc_int1
* Its cmc sits on vbp, where the two PMOS units of each output source carry the
* mirror current at rest, as the outer cells of the int_cmfb fixture do.
xgt1 v1p v1n v1n v1p vbp vbn vbnc vbp vbpc vdd 0 gmc_gm

* operating point by a transient from rest
.control
optran 0 0 0 50n 150u 0
.endc
