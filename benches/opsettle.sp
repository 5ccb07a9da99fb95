* settling of the whole filter from rest, which the operating-point transient relies on
* The other benches take every operating point from a 150 us transient from
* rest (benches/include/ladder.sp). This bench runs the same transient for
* 200 us, in the same steps and through the same supply filter, and prints the last time
* at which each node's common mode, the differential output and the supply
* current were still away from their values at 200 us. op_settle_us, the
* latest of them, must stay well inside 150 us.
.include cells/gmc_ladder.spice
vsup vsupply 0 {vdd}
.include benches/include/supply_filter.sp
* the circuit's own supply current, apart from the filter's currents
vidd vdd vddc 0
vinp inp 0 1.2
vinn inn 0 1.2
vcmsrc vcms 0 1.2
rcm vcms vcm 10k
iref vddc iref 1u
rref vddc iref 50meg

* trim code 3, the typical code, on pins that follow the supply as in the ladder's fixture
et2 trim2 0 vddc 0 0
et1 trim1 0 vddc 0 1
et0 trim0 0 vddc 0 1
xdut inp inn outp outn vcm iref trim2 trim1 trim0 vddc 0 gmc_ladder
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
tran 250n 200u uic
let last = length(time) - 1
* tolerances: 0.1 mV on a common mode or the output, 0.1 uA on the supply
let dev_cm1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - (v(xdut.v1p)[last] + v(xdut.v1n)[last])/2)
let dev_cm2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - (v(xdut.v2p)[last] + v(xdut.v2n)[last])/2)
let dev_cm3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - (v(xdut.v3p)[last] + v(xdut.v3n)[last])/2)
let dev_out = abs(v(outp) - v(outn) - (v(outp)[last] - v(outn)[last]))
let dev_idd = abs(i(vidd) - i(vidd)[last])
meas tran t_cm1 when dev_cm1=1e-4 cross=last
meas tran t_cm2 when dev_cm2=1e-4 cross=last
meas tran t_cm3 when dev_cm3=1e-4 cross=last
meas tran t_out when dev_out=1e-4 cross=last
meas tran t_idd when dev_idd=1e-7 cross=last
let cm1_settle_us = t_cm1*1e6
let cm2_settle_us = t_cm2*1e6
let cm3_settle_us = t_cm3*1e6
let out_settle_us = t_out*1e6
let idd_settle_us = t_idd*1e6
let op_settle_us = max(max(max(cm1_settle_us, cm2_settle_us), max(cm3_settle_us, out_settle_us)), idd_settle_us)
print cm1_settle_us cm2_settle_us cm3_settle_us out_settle_us idd_settle_us op_settle_us
.endc
.end
