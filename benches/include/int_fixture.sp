* gmc_int2 alone, held for its common-mode loop probe
.include cells/gmc_gm.spice
.include cells/gmc_trim.spice
.include cells/gmc_bias.spice
.param trim_b2=0 trim_b1=1 trim_b0=1

vsup vdd 0 {vdd}

* reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* common mode from the ADC, and nodes 1 and 3 held at it
vcmsrc vcms 0 1.2
rcm vcms vcm 10k
r1p vcms v1p 10k
r1n vcms v1n 10k
r3p vcms v3p 10k
r3n vcms v3n 10k

* the integrator, its cmc_amp and cmc ports apart for the probe
xdut v2p v2n v1p v1n v3p v3n vcm cmc_amp cmc vbn vbnc vbp vbpc vdd 0 gmc_int2

* cells fed from node 2 in gmc_int1 and gmc_int3
* Their outputs sit on the 1.2 V source and their cmc on vbp, where two PMOS
* units carry the mirror current, so that their inputs see the rest state.
xg21 v2p v2n vcms vcms vbp vbn vbnc vbp vbpc vdd 0 gmc_gm
xg23 v2p v2n vcms vcms vbp vbn vbnc vbp vbpc vdd 0 gmc_gm

* two trim banks on node 2 at code 3, following the supply
et2 t2s 0 vdd 0 {trim_b2}
et1 t1s 0 vdd 0 {trim_b1}
et0 t0s 0 vdd 0 {trim_b0}
rt2 t2s trim2 10k
rt1 t1s trim1 10k
rt0 t0s trim0 10k
xtrim2a v2p v2n vcm trim2 trim1 trim0 vdd 0 gmc_trim
xtrim2b v2p v2n vcm trim2 trim1 trim0 vdd 0 gmc_trim

* operating point by a transient from rest, then node 2 within 50 mV of vcm
.control
optran 0 0 0 50n 150u 0
op
let cm2 = abs((v(v2p) + v(v2n))/2 - v(vcm))
echo "node 2 common mode off vcm by $&cm2 V"
if cm2 gt 0.05
  echo "error: the node 2 common mode is more than 50 mV from vcm"
  quit 1
end
.endc
