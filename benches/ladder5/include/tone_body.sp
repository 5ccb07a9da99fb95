* full-scale tone through the fifth-order filter, at the deck's f_tone in the deck's tone_range
* The post script judges the record at a fixed frequency, so the deck stops
* unless the configuration runs it in the range that it was written for.
vsup vdd 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5 sin(1.2 0.2 {f_tone})
vinn inns 0 dc 1.2 ac -0.5 sin(1.2 -0.2 {f_tone})
rinp inps inp 10k
rinn inns inn 10k
.csparam tone_range_param = {tone_range}
.csparam low_range_param = {low_range}
.csparam f_tone_param = {f_tone}
.control
if tone_range_param ne low_range_param
  echo "error: this tone deck is written for low_range = $&tone_range_param"
  quit 1
end
.endc
.include benches/ladder5/include/ladder5.sp
.include benches/ladder5/include/trim5.sp

* six periods, the last four for the Fourier sums, steps of a four-hundredth of a period
.control
let tone_period = 1/f_tone_param
let tone_step = tone_period/400
let tone_stop = 6*tone_period
tran $&tone_step $&tone_stop 0 $&tone_step
.endc
* the transient's first point is its operating point
.include benches/ladder5/include/cm_check5.sp
.control
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tone.txt vin vout
.endc
