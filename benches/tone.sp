* full-scale 5 kHz tone through the whole filter
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5 sin(1.2 0.2 5k)
vinn inns 0 dc 1.2 ac -0.5 sin(1.2 -0.2 5k)
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp

.control
tran 0.5u 1.2m 0 0.5u
.endc
* the transient's first point is its operating point
.include benches/include/cm_check.sp
.control
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
.end
