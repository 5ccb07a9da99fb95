* start-up and full-scale tone of the fifth-order filter, in the deck's tone_range
* The deck sets tone_range, f_tone and run_time. The post script judges the
* tone at a fixed frequency, so the deck stops unless the configuration runs
* it in the range that it was written for. Both transients share one trim
* search: the supply holds at vdd while the code is searched, then ramps
* from 0 V for the start-up, and the tone runs last from a fresh operating point.
.param hold=1 tone_on=0
vsup vsupply 0 pwl(0 {hold*vdd} 10u {vdd})
vinp inps 0 dc 1.2 ac 0.5 sin(1.2 {0.2*tone_on} {f_tone})
vinn inns 0 dc 1.2 ac -0.5 sin(1.2 {-0.2*tone_on} {f_tone})
rinp inps inp 10k
rinn inns inn 10k
.csparam tone_range_param = {tone_range}
.csparam low_range_param = {low_range}
.csparam f_tone_param = {f_tone}
.csparam run_time_param = {run_time}
.control
if tone_range_param ne low_range_param
  echo "error: this deck is written for low_range = $&tone_range_param"
  quit 1
end
.endc
.include benches/ladder5/include/ladder5.sp
.include benches/ladder5/include/trim5.sp

* start-up from a 10 us supply ramp, inputs at vcm
.control
let run_stop = run_time_param
let run_step = run_stop/3000
let run_vec = 0.8*run_stop*1e6
set limit_us = $&run_vec
let tone_period = 1/f_tone_param
let tone_step = tone_period/400
let tone_stop = 6*tone_period
set tone_step = $&tone_step
set tone_stop = $&tone_stop
* op_step and op_time come from trim5.sp
alterparam hold=0
reset
optran 0 0 0 $op_step $op_time 0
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

* full-scale tone, six periods, the last four for the Fourier sums
alterparam hold=1
alterparam tone_on=1
reset
optran 0 0 0 $op_step $op_time 0
option temp=$trim_temp
tran $tone_step $tone_stop 0 $tone_step
.endc
* the transient's first point is its operating point
.include benches/ladder5/include/cm_check5.sp
.control
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
