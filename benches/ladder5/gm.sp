* dc transconductance of one range cell against 2/R, and its centre switch
* The configuration sets low_range (0 for the 50 kHz range, 1 for 10 kHz).
vsup vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias
erange range 0 vdd 0 {low_range}
xrange range rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_range
.csparam bench_range_param = {low_range}
.csparam f_cut_param = {50e3/(1 + 4*low_range)}

* cmc from a replica of the cmfb's cascoded unit diode at its 0.667 uA
icmc cmc 0 0.667u
xcmcd pd cmc vdd vdd sg13_hv_pmos w=4u l=20u
xcmcc cmc vbpc pd vdd sg13_hv_pmos w=8u l=1u

* inputs around vcm, outputs held at vcm
vcm cm 0 1.2
vdiff vd 0 dc 0 ac 1
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5
voutp outp 0 1.2
voutn outn 0 1.2
xcell inp inn outp outn cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range

* copy of the degeneration string and its centre switch, for R at this corner
* and range: 0.1 uA in at one end and out at the other, its midpoint held at
* the cell's midpoint, so the switch copy sees the cell's switch voltages
itop 0 ctop 0.1u
ibot cbot 0 0.1u
emid c20 0 xcell.r20 0 1
xc1 ctop c1 0 rppd w=0.5u l=98.3u
xc2 c1 c2 0 rppd w=0.5u l=98.3u
xc3 c2 c3 0 rppd w=0.5u l=98.3u
xc4 c3 c4 0 rppd w=0.5u l=98.3u
xc5 c4 c5 0 rppd w=0.5u l=98.3u
xc6 c5 c6 0 rppd w=0.5u l=98.3u
xc7 c6 c7 0 rppd w=0.5u l=98.3u
xc8 c7 c8 0 rppd w=0.5u l=98.3u
xc9 c8 c9 0 rppd w=0.5u l=98.3u
xc10 c9 c10 0 rppd w=0.5u l=98.3u
xc11 c10 c11 0 rppd w=0.5u l=98.3u
xc12 c11 c12 0 rppd w=0.5u l=98.3u
xc13 c12 c13 0 rppd w=0.5u l=98.3u
xc14 c13 c14 0 rppd w=0.5u l=98.3u
xc15 c14 c15 0 rppd w=0.5u l=98.3u
xc16 c15 c16 0 rppd w=0.5u l=98.3u
xc17 c16 c17 0 rppd w=0.5u l=98.3u
xc18 c17 c18 0 rppd w=0.5u l=98.3u
xc19 c18 c19 0 rppd w=0.5u l=98.3u
xc20 c19 c20 0 rppd w=0.5u l=98.3u
xc21 c20 c21 0 rppd w=0.5u l=98.3u
xc22 c21 c22 0 rppd w=0.5u l=98.3u
xc23 c22 c23 0 rppd w=0.5u l=98.3u
xc24 c23 c24 0 rppd w=0.5u l=98.3u
xc25 c24 c25 0 rppd w=0.5u l=98.3u
xc26 c25 c26 0 rppd w=0.5u l=98.3u
xc27 c26 c27 0 rppd w=0.5u l=98.3u
xc28 c27 c28 0 rppd w=0.5u l=98.3u
xc29 c28 c29 0 rppd w=0.5u l=98.3u
xc30 c29 c30 0 rppd w=0.5u l=98.3u
xc31 c30 c31 0 rppd w=0.5u l=98.3u
xc32 c31 c32 0 rppd w=0.5u l=98.3u
xc33 c32 c33 0 rppd w=0.5u l=98.3u
xc34 c33 c34 0 rppd w=0.5u l=98.3u
xc35 c34 c35 0 rppd w=0.5u l=98.3u
xc36 c35 c36 0 rppd w=0.5u l=98.3u
xc37 c36 c37 0 rppd w=0.5u l=98.3u
xc38 c37 c38 0 rppd w=0.5u l=98.3u
xc39 c38 c39 0 rppd w=0.5u l=98.3u
xc40 c39 cbot 0 rppd w=0.5u l=98.3u
vsw c4 csw 0
xcs csw rs c36 vdd sg13_hv_pmos w=14u l=0.45u ; copy of the cell's xms

.control
* R, and the switch's on-resistance and share of R in the 50 kHz range (in the
* 10 kHz range the current of the off switch as a share of the string's)
op
let r_kohm = (v(ctop) - v(cbot))/0.1u/1e3
let rsw_kohm = (v(c4) - v(c36))/i(vsw)/1e3
let range_vec = bench_range_param
set bench_range = $&range_vec
if $bench_range = 1
  let switch_off_pct = abs(i(vsw))/0.1u*100
  print switch_off_pct
else
  let ron_kohm = rsw_kohm
  let switch_pct = ron_kohm/r_kohm*100
  print ron_kohm switch_pct
end
set r_kohm = $&r_kohm

* Gm from the differential output current, its linearity at V2's largest
* swing of 0.656 V (1.64 times full scale)
dc vdiff -1 1 0.004
let idiff = i(voutp) - i(voutn)
let gm = deriv(idiff)
meas dc gm_s find gm at=0
meas dc gm_s_656m find gm at=0.656
meas dc gm_s_m656m find gm at=-0.656
let gm_us = gm_s*1e6
let r_kohm = $r_kohm
let gm_ratio = gm_s*r_kohm*1e3/2
let gm_linearity_pct = (min(gm_s_656m, gm_s_m656m)/gm_s - 1)*100
print r_kohm gm_us gm_ratio gm_linearity_pct
wrdata gm_dc.txt idiff
set gm_here = $&gm_s

* Gm against frequency: its -3 dB bandwidth, set by the local loop at da, and
* its phase lag at the range's nominal cutoff, which the ladder's Q feels
ac dec 40 1k 100meg
let gm_ac = (i(voutp) - i(voutn))/(i(voutp)[0] - i(voutn)[0])
let gm_mag = abs(gm_ac)
let gm_lag = -atan(imag(gm_ac)/real(gm_ac))*180/pi
let f_cut = f_cut_param
meas ac gm_f3_hz when gm_mag=0.7071 cross=1
meas ac gm_lag_deg find gm_lag at=$&f_cut
let gm_f3_khz = gm_f3_hz/1e3
print gm_f3_khz gm_lag_deg

* Gm at rest in the other range, for the ratio of the ranges (5 by design)
if $bench_range = 1
  alterparam low_range=0
else
  alterparam low_range=1
end
reset
dc vdiff -0.02 0.02 0.004
let idiff = i(voutp) - i(voutn)
let gm = deriv(idiff)
meas dc gm_s_other find gm at=0
let gm_here = $gm_here
if $bench_range = 1
  let gm_range_ratio = gm_s_other/gm_here
else
  let gm_range_ratio = gm_here/gm_s_other
end
print gm_range_ratio
.endc
.end
