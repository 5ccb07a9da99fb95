* fifth-order integrators alone, held for loop probes
* The configuration sets low_range (0 for the 50 kHz range, 1 for 10 kHz).
.include cells/gmc_int5_1.spice
.include cells/gmc_int5_2.spice
.include cells/gmc_int5_3.spice
.include cells/gmc_int5_4.spice
.include cells/gmc_int5_5.spice
.param trim_b2=0 trim_b1=1 trim_b0=1 v2_peak=0

vsup vdd 0 {vdd}

* bias tree and range lines, shared by every cell
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias
erange ranges 0 vdd 0 {low_range}
rrange ranges range 10k
xrange range rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_range

* common mode from the ADC
vcmsrc vcms 0 1.2
rcm vcms vcm 10k

* static trim pins at code 3, following the supply
et2 t2s 0 vdd 0 {trim_b2}
et1 t1s 0 vdd 0 {trim_b1}
et0 t0s 0 vdd 0 {trim_b0}
rt2 t2s trim2 10k
rt1 t1s trim1 10k
rt0 t0s trim0 10k

* integrator 1, node 2 held at vcm or at a differential level for the V2 cell
vpeakp v2ps_int1 0 {1.2 + v2_peak/2}
vpeakn v2ns_int1 0 {1.2 - v2_peak/2}
r2p1 v2ps_int1 v2p_int1 10k
r2n1 v2ns_int1 v2n_int1 10k
xint1 v1p v1n v2p_int1 v2n_int1 vcm cmc1_amp cmc1 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_1

* input cells on node 1, inputs at vcm and steered by its cmc
rinp vcms inp 10k
rinn vcms inn 10k
xgin1 inp inn v1p v1n cmc1 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xgin2 inp inn v1p v1n cmc1 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range

* integrator 2, nodes 1 and 3 held at vcm
r1p2 vcms v1p_int2 10k
r1n2 vcms v1n_int2 10k
r3p2 vcms v3p_int2 10k
r3n2 vcms v3n_int2 10k
xint2 v2p v2n v1p_int2 v1n_int2 v3p_int2 v3n_int2 vcm cmc2_amp cmc2 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_2

* integrator 3, nodes 2 and 4 held at vcm
r2p3 vcms v2p_int3 10k
r2n3 vcms v2n_int3 10k
r4p3 vcms v4p_int3 10k
r4n3 vcms v4n_int3 10k
xint3 v3p v3n v2p_int3 v2n_int3 v4p_int3 v4n_int3 vcm cmc3_amp cmc3 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_3

* integrator 4, nodes 3 and 5 held at vcm
r3p4 vcms v3p_int4 10k
r3n4 vcms v3n_int4 10k
r5p4 vcms v5p_int4 10k
r5n4 vcms v5n_int4 10k
xint4 v4p v4n v3p_int4 v3n_int4 v5p_int4 v5n_int4 vcm cmc4_amp cmc4 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_4

* integrator 5, node 4 held at vcm
r4p5 vcms v4p_int5 10k
r4n5 vcms v4n_int5 10k
xint5 v5p v5n v4p_int5 v4n_int5 vcm cmc5_amp cmc5 rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_5

* neighbours' cells fed from each node
* Their outputs sit on the 1.2 V source and their cmc on vbp, the gate voltage
* of a PMOS unit at 0.667 uA as in the cmc diode, so each runs at its rest current.
xg12a v1p v1n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg12b v1p v1n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg21 v2p v2n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg23 v2p v2n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg32 v3p v3n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg34 v3p v3n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg43 v4p v4n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg45 v4p v4n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg54 v5p v5n vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range

* output buffer on node 5 with the ADC sampling capacitors
xbuf v5p v5n outp outn vbn vbnc vbp vbpc vdd 0 gmc_buf
xloadp outp 0 cap_cmim w=36.5u l=36.5u ; 2 pF, as in the ladder bench
xloadn outn 0 cap_cmim w=36.5u l=36.5u ; matches xloadp

* trim banks at code 3, sized as in gmc_ladder5
xtrim1 v1p v1n vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=20.8u sw=1.86u
xtrim2 v2p v2n vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=23.8u sw=2.44u
xtrim3 v3p v3n vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=26.45u sw=3u
xtrim4 v4p v4n vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=23.8u sw=2.44u
xtrim5 v5p v5n vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=14.7u sw=1u

.csparam fixture_range_param = {low_range}
.control
* set the operating-point transient for the range
* The 50 kHz range settles more slowly, because vbp and vbn then drive the
* range units' gates too; the check below stops the run if a range line has not
* joined its bias line. 250 ns steps failed at the first point in that range.
let fixture_vec = fixture_range_param
set fixture_range = $&fixture_vec
if $fixture_range = 1
  set op_step = 250n
  set op_stop = 300u
else
  set op_step = 100n
  set op_stop = 250u
end
echo "range: $fixture_range (1 for 10 kHz), operating point from a $op_stop transient"

* find the operating point from rest
optran 0 0 0 $op_step $op_stop 0
op

* check that the range lines have joined their bias lines
* A line still 2 mV off leaves its range units 7 % short of current at -40 C.
if $fixture_range = 0
  let join_p = abs(v(vbp_r) - v(vbp))
  let join_n = abs(v(vbn_r) - v(vbn))
  echo "range lines off their bias lines by $&join_p (vbp_r) $&join_n (vbn_r) V"
  if max(join_p, join_n) gt 0.002
    echo "error: a range line is more than 2 mV from its bias line"
    quit 1
  end
end

* compare each cmc with vbp, the neighbours' cmc level
let cmc_off1 = v(cmc1) - v(vbp)
let cmc_off2 = v(cmc2) - v(vbp)
let cmc_off3 = v(cmc3) - v(vbp)
let cmc_off4 = v(cmc4) - v(vbp)
let cmc_off5 = v(cmc5) - v(vbp)
echo "cmc above vbp by $&cmc_off1 $&cmc_off2 $&cmc_off3 $&cmc_off4 $&cmc_off5 V"

* check every node's common mode against vcm
let cm1 = abs((v(v1p) + v(v1n))/2 - v(vcm))
let cm2 = abs((v(v2p) + v(v2n))/2 - v(vcm))
let cm3 = abs((v(v3p) + v(v3n))/2 - v(vcm))
let cm4 = abs((v(v4p) + v(v4n))/2 - v(vcm))
let cm5 = abs((v(v5p) + v(v5n))/2 - v(vcm))
let cm_worst = max(max(max(cm1, cm2), max(cm3, cm4)), cm5)
echo "node common mode off vcm by $&cm1 $&cm2 $&cm3 $&cm4 $&cm5 V"
if cm_worst gt 0.05
  echo "error: a node common mode is more than 50 mV from vcm"
  quit 1
end
.endc
