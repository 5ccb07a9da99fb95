* idle supply current of the whole filter
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp

.control
tran 1u 200u
meas tran idd_avg avg i(vsup) from=100u to=200u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
* the transient's first point is its operating point
.include benches/include/cm_check.sp
.end
