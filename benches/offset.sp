* untrimmed output offset, inputs shorted at vcm
* The trim code only switches capacitors, with no DC path, so the offset does
* not depend on it: the bench holds the fixture's code 3 and skips the search,
* which takes four fifths of a run's time and runs in every mismatch sample.
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp

.control
op
let offset_mv = (v(outp) - v(outn))*1e3
print offset_mv
.endc
.include benches/include/cm_check.sp
.end
