* one fifth-order integrator alone, held for its loop probes
* The configuration sets low_range (0 for the 50 kHz range, 1 for 10 kHz) and
* the loop file sets node (1 to 5), the integrator under test. Only that one is
* built, with the cells of its neighbours that take their input from its node,
* so that each operating point costs a fifth of the five integrators'.
.include cells/gmc_int5_1.spice
.include cells/gmc_int5_2.spice
.include cells/gmc_int5_3.spice
.include cells/gmc_int5_4.spice
.include cells/gmc_int5_5.spice
.param trim_b2=0 trim_b1=1 trim_b0=1 v2_peak=0 node=1

* supply
* In the 50 kHz range the source feeds vdd through the supply filter of the
* whole-ladder benches (benches/ladder5/include/ladder5.sp), so that the
* operating-point transient does not step vdd at its first point; straight
* from the source that point ran off to NaN at ss_cold with the present range
* cell. In the 10 kHz range the filter stopped that point at tt and ff_hot, and
* the source drives vdd straight (design notes, the operating point from rest
* in the 10 kHz range).
.if (low_range == 0)
vsup vsupply 0 {vdd}
lsup vsupply vdd 10m
rsup vsupply vdd 100
csup vdd 0 10n
.else
vsup vdd 0 {vdd}
.endif

* bias tree and range lines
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

* the integrator under test, on nets vp and vn, its cmc_amp and cmc ports apart
* The neighbours' cells have their outputs on the 1.2 V source and their cmc on
* vbp, the gate voltage of a PMOS unit at 0.667 uA as in the cmc diode, so each
* runs at its rest current.
.if (node == 1)
* node 1: gmc_int5_1 with the two input cells, node 2 held at vcm or at V2's peak for the cell loop
vpeakp v2ps 0 {1.2 + v2_peak/2}
vpeakn v2ns 0 {1.2 - v2_peak/2}
rv2p v2ps v2p 10k
rv2n v2ns v2n 10k
xint1 vp vn v2p v2n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_1
rinp vcms inp 10k
rinn vcms inn 10k
xgin1 inp inn vp vn cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xgin2 inp inn vp vn cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
* cells of node 2 fed from node 1
xg12a vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg12b vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xtrim1 vp vn vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=20.8u sw=1.86u
.elseif (node == 2)
* node 2: gmc_int5_2, nodes 1 and 3 held at vcm
r1p vcms v1p 10k
r1n vcms v1n 10k
r3p vcms v3p 10k
r3n vcms v3n 10k
xint2 vp vn v1p v1n v3p v3n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_2
* cells of nodes 1 and 3 fed from node 2
xg21 vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg23 vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xtrim2 vp vn vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=23.8u sw=2.44u
.elseif (node == 3)
* node 3: gmc_int5_3, nodes 2 and 4 held at vcm
r2p vcms v2p 10k
r2n vcms v2n 10k
r4p vcms v4p 10k
r4n vcms v4n 10k
xint3 vp vn v2p v2n v4p v4n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_3
* cells of nodes 2 and 4 fed from node 3
xg32 vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg34 vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xtrim3 vp vn vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=26.45u sw=3u
.elseif (node == 4)
* node 4: gmc_int5_4, nodes 3 and 5 held at vcm
r3p vcms v3p 10k
r3n vcms v3n 10k
r5p vcms v5p 10k
r5n vcms v5n 10k
xint4 vp vn v3p v3n v5p v5n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_4
* cells of nodes 3 and 5 fed from node 4
xg43 vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xg45 vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xtrim4 vp vn vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=23.8u sw=2.44u
.elseif (node == 5)
* node 5: gmc_int5_5 with the output buffer and the ADC capacitors, node 4 held at vcm
r4p vcms v4p 10k
r4n vcms v4n 10k
xint5 vp vn v4p v4n vcm cmc_amp cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_int5_5
* cell of node 4 fed from node 5
xg54 vp vn vcms vcms vbp rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range
xbuf vp vn outp outn vbn vbnc vbp vbpc vdd 0 gmc_buf
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u
xtrim5 vp vn vcm trim2 trim1 trim0 vdd 0 gmc_trim5 cu=14.7u sw=1u
.endif

.csparam fixture_range_param = {low_range}
.control
* set the operating-point transient for the range
* The 50 kHz range settles more slowly, because vbp and vbn then drive the
* range units' gates too; the check below stops the run if a range line has not
* joined its bias line. 250 ns steps failed at the first point in that range,
* and 100 ns steps at ss_cold for some of the integrators. Through the supply
* filter 150 us gave the same margins as 250 us from the source at tt. In the
* 10 kHz range 250 ns and 200 ns steps stopped at the first point at tt once
* the buffer's output capacitors were 0.2 pF, and 300 ns ran at every corner.
let fixture_vec = fixture_range_param
set fixture_range = $&fixture_vec
if $fixture_range = 1
  set op_step = 300n
  set op_stop = 300u
else
  set op_step = 50n
  set op_stop = 150u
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

* check the node's common mode against vcm
let cm_node = abs((v(vp) + v(vn))/2 - v(vcm))
let cmc_off = v(cmc) - v(vbp)
echo "node common mode off vcm by $&cm_node V, cmc above vbp by $&cmc_off V"
if cm_node gt 0.05
  echo "error: the node common mode is more than 50 mV from vcm"
  quit 1
end
.endc
