* start-up from a 10 us supply ramp
* the source holds at vdd while the trim code is searched, then ramps; the
* circuit sees the ramp through the benches' supply filter
.param hold=1
vsup vsupply 0 pwl(0 {hold*vdd} 10u {vdd})
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/include/fixture.sp
.include benches/include/trim_search.sp

.control
alterparam hold=0
reset
optran 0 0 0 $trim_op_step $trim_op_time 0
option temp=$trim_temp
tran 0.1u 300u
let cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let vout = v(outp) - v(outn)
let out_error = abs(vout - vout[length(vout) - 1])
let unsettled = (cm_error gt 0.02) + (out_error gt 2m)
let late = time*(unsettled gt 0)
let settle_us = vecmax(late)*1e6
if settle_us gt 250
  echo "error: the output had not settled by the end of the run"
  quit 1
end
print settle_us
.endc
.end
