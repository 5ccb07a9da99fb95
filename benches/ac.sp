* ac response of the whole filter
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp

.control
option keepopinfo
ac dec 50 100 10meg
let gain = db((v(outp) - v(outn))/(v(inps) - v(inns)))
meas ac gain_1k_db find gain at=1k
let rel = gain - gain_1k_db
meas ac cutoff_hz when rel=-3.0103
meas ac rel_150k find rel at=150k
let cutoff_khz = cutoff_hz/1000
let atten_150k_db = -rel_150k
print gain_1k_db cutoff_khz atten_150k_db

* response for the datasheet
let response = (v(outp) - v(outn))/(v(inps) - v(inns))
wrdata ac_response.txt response

* the operating point of the ac analysis, for the common-mode check
setplot previous
.endc
.include benches/include/cm_check.sp
.end
