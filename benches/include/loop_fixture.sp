* whole filter held for loop probes
.param ac_in=1 vin_dc=0
vsup vsupply 0 {vdd}
vinp inps 0 dc {1.2 + vin_dc/2} ac {0.5*ac_in}
vinn inns 0 dc {1.2 - vin_dc/2} ac {-0.5*ac_in}
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp
.control
* the operating point for the common-mode check
op
.endc
.include benches/include/cm_check.sp
.end
