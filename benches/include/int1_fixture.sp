* gmc_int1 alone, held for its common-mode loop probe
.include cells/gmc_gm.spice
.include cells/gmc_trim.spice
.include cells/gmc_bias.spice
.param trim_b2=0 trim_b1=1 trim_b0=1

vsup vdd 0 {vdd}

* reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* common mode from the ADC, and node 2 and the filter inputs held at it
vcmsrc vcms 0 1.2
rcm vcms vcm 10k
r2p vcms v2p 10k
r2n vcms v2n 10k
rinp vcms inp 10k
rinn vcms inn 10k

* the integrator, its cmc_amp and cmc ports apart for the probe
xdut v1p v1n v2p v2n vcm cmc_amp cmc vbn vbnc vbp vbpc vdd 0 gmc_int1

* input transconductor of gmc_ladder, steered by the same cmc
xgin1 inp inn v1p v1n cmc vbn vbnc vbp vbpc vdd 0 gmc_gm
xgin2 inp inn v1p v1n cmc vbn vbnc vbp vbpc vdd 0 gmc_gm

* cell fed from node 1 in gmc_int2
* Its outputs sit on the 1.2 V source and its cmc on vbp, where two PMOS units
* carry the mirror current, so that its inputs see the rest state.
xg12 v1p v1n vcms vcms vbp vbn vbnc vbp vbpc vdd 0 gmc_gm

* trim bank on node 1 at code 3, following the supply
et2 t2s 0 vdd 0 {trim_b2}
et1 t1s 0 vdd 0 {trim_b1}
et0 t0s 0 vdd 0 {trim_b0}
rt2 t2s trim2 10k
rt1 t1s trim1 10k
rt0 t0s trim0 10k
xtrim1 v1p v1n vcm trim2 trim1 trim0 vdd 0 gmc_trim

* operating point by a transient from rest, then node 1 within 50 mV of vcm
.control
optran 0 0 0 50n 150u 0
op
let cm1 = abs((v(v1p) + v(v1n))/2 - v(vcm))
echo "node 1 common mode off vcm by $&cm1 V"
if cm1 gt 0.05
  echo "error: the node 1 common mode is more than 50 mV from vcm"
  quit 1
end
.endc
