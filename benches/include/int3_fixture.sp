* gmc_int3 alone, held for its common-mode loop probe
.include cells/gmc_gm.spice
.include cells/gmc_trim.spice
.include cells/gmc_bias.spice
.include cells/gmc_buf.spice
.param trim_b2=0 trim_b1=1 trim_b0=1

vsup vdd 0 {vdd}

* reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* common mode from the ADC, and node 2 held at it
vcmsrc vcms 0 1.2
rcm vcms vcm 10k
r2p vcms v2p 10k
r2n vcms v2n 10k

* the integrator, its cmc_amp and cmc ports apart for the probe
xdut v3p v3n v2p v2n vcm cmc_amp cmc vbn vbnc vbp vbpc vdd 0 gmc_int3

* cell fed from node 3 in gmc_int2
* Its outputs sit on the 1.2 V source and its cmc on vbp, where two PMOS units
* carry the mirror current, so that its inputs see the rest state.
xg32 v3p v3n vcms vcms vbp vbn vbnc vbp vbpc vdd 0 gmc_gm

* output buffer with the fixed ADC load
xbuf v3p v3n outp outn vbn vbnc vbp vbpc vdd 0 gmc_buf
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* trim bank on node 3 at code 3, following the supply
et2 t2s 0 vdd 0 {trim_b2}
et1 t1s 0 vdd 0 {trim_b1}
et0 t0s 0 vdd 0 {trim_b0}
rt2 t2s trim2 10k
rt1 t1s trim1 10k
rt0 t0s trim0 10k
xtrim3 v3p v3n vcm trim2 trim1 trim0 vdd 0 gmc_trim

* operating point by a transient from rest, then node 3 within 50 mV of vcm
.control
optran 0 0 0 50n 150u 0
op
let cm3 = abs((v(v3p) + v(v3n))/2 - v(vcm))
echo "node 3 common mode off vcm by $&cm3 V"
if cm3 gt 0.05
  echo "error: the node 3 common mode is more than 50 mV from vcm"
  quit 1
end
.endc
