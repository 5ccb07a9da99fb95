* start-up of the fifth-order filter from a 10 us supply ramp
* The supply holds at vdd while the trim code is searched, then ramps.
.param hold=1
.param run_time = {300e-6*(1 + 4*low_range)}
vsup vdd 0 pwl(0 {hold*vdd} 10u {vdd})
vinp inps 0 dc 1.2 ac 0.5
vinn inns 0 dc 1.2 ac -0.5
rinp inps inp 10k
rinn inns inn 10k
.include benches/ladder5/include/ladder5.sp
.include benches/ladder5/include/trim5.sp
.csparam run_time_param = {run_time}

.control
let run_stop = run_time_param
let run_step = run_stop/3000
let run_vec = 0.8*run_stop*1e6
set limit_us = $&run_vec
alterparam hold=0
reset
optran 0 0 0 100n 250u 0
option temp=$trim_temp
tran $&run_step $&run_stop
let cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let vout = v(outp) - v(outn)
let out_error = abs(vout - vout[length(vout) - 1])
let unsettled = (cm_error gt 0.02) + (out_error gt 2m)
let late = time*(unsettled gt 0)
let settle_us = vecmax(late)*1e6
if settle_us gt $limit_us
  echo "error: the output had not settled by the end of the run"
  quit 1
end
print settle_us
.endc
.end
