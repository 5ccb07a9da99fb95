* dc transconductance of one cell against 2/R
vsup vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* cmc from a replica unit diode at the cells' rest current
icmc cmc 0 0.667u
xcmc cmc cmc vdd vdd sg13_hv_pmos w=4u l=20u

* inputs around vcm, outputs held at vcm
vcm cm 0 1.2
vdiff vd 0 0
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5
voutp outp 0 1.2
voutn outn 0 1.2
xcell inp inn outp outn cmc vbn vbnc vbp vbpc vdd 0 gmc_gm

* copy of the degeneration string, for R at this corner
itest 0 rtop 1u
xr1 rtop r1 0 rppd w=0.5u l=148u
xr2 r1 r2 0 rppd w=0.5u l=148u
xr3 r2 r3 0 rppd w=0.5u l=148u
xr4 r3 r4 0 rppd w=0.5u l=148u
xr5 r4 r5 0 rppd w=0.5u l=148u
xr6 r5 r6 0 rppd w=0.5u l=148u
xr7 r6 r7 0 rppd w=0.5u l=148u
xr8 r7 0 0 rppd w=0.5u l=148u

.control
op
let r_kohm = v(rtop)/1u/1e3
set r_kohm = $&r_kohm
dc vdiff -1 1 0.01
let idiff = i(voutp) - i(voutn)
wrdata gm_dc.txt idiff
let gm = deriv(idiff)
meas dc gm_s find gm at=0
meas dc gm_s_400m find gm at=0.4
let gm_us = gm_s*1e6
let r_kohm = $r_kohm
let gm_ratio = gm_s*r_kohm*1e3/2
let gm_linearity_pct = (gm_s_400m/gm_s - 1)*100
print r_kohm gm_us gm_ratio gm_linearity_pct
.endc
.end
