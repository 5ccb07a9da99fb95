* range change of the fifth-order filter at full signal
.param f_tone = 1k
.param t_toggle = {0.4m + 0.6m*low_range} t_end = {t_toggle + 1.7m} t_fit = {t_end - 1m}
.param range_start = {vdd*low_range} range_end = {vdd*(1 - low_range)}
vsup vsupply 0 {vdd}
vinp inps 0 dc 1.2 ac 0.5 sin(1.2 0.2 {f_tone})
vinn inns 0 dc 1.2 ac -0.5 sin(1.2 -0.2 {f_tone})
rinp inps inp 10k
rinn inns inn 10k
.include benches/ladder5/include/ladder5.sp

* toggle the range pin once
* This source drives the pin through 100 ohm and so overrides, to within 1 %,
* the static drive that ladder5.sp gives it through 10 kohm. Its edge takes
* 1 us, because a 100 ns edge straight onto the pin stopped the transient with
* a time step too small at the toggle. It sits at that drive's level until
* the toggle, so the trim search and the operating point see the usual pin.
vrange rangedrv 0 pwl(0 {range_start} {t_toggle} {range_start} {t_toggle + 1u} {range_end})
rdrv rangedrv range 100

.include benches/ladder5/include/trim5.sp
.csparam t_toggle_param = {t_toggle}
.csparam t_fit_param = {t_fit}
.csparam t_end_param = {t_end}
.csparam f_tone_param = {f_tone}

.save v(inps) v(inns) v(outp) v(outn) v(vcm) v(range)
.save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.v3p) v(xdut.v3n)
.save v(xdut.v4p) v(xdut.v4n) v(xdut.v5p) v(xdut.v5n)
.save v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc)
.save v(xdut.vbn_r) v(xdut.vbnc_r) v(xdut.vbp_r) v(xdut.vbpc_r)

.control
tran 0.5u $&t_end_param 0 0.5u
let t_toggle = t_toggle_param
let w_tone = 2*pi*f_tone_param
if vecmax(time) lt t_end_param*0.999
  echo "error: the transient stopped early"
  quit 1
end

* find the node common modes
let cm1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm))
let cm2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm))
let cm3 = abs((v(xdut.v3p) + v(xdut.v3n))/2 - v(vcm))
let cm4 = abs((v(xdut.v4p) + v(xdut.v4n))/2 - v(vcm))
let cm5 = abs((v(xdut.v5p) + v(xdut.v5n))/2 - v(vcm))
let cm_out = abs((v(outp) + v(outn))/2 - v(vcm))
let cm_worst = max(max(max(cm1, cm2), max(cm3, cm4)), max(cm5, cm_out))

* check that the filter has settled before the toggle
let before = (time gt t_toggle - 100u) * (time le t_toggle)
let cm_before_mv = 1000*vecmax(cm_worst*before)
echo "largest common-mode error in the 100 us before the toggle: $&cm_before_mv mV"
if cm_before_mv gt 20
  echo "error: the filter had not settled before the toggle"
  quit 1
end

* fit the tone to the last whole periods
* On a uniform grid over whole periods the least-squares fit of
* a sin + b cos + c reduces to these three projections.
let n_fit = floor((t_end_param - t_fit_param)*f_tone_param)
set n_fit = $&n_fit
if $n_fit lt 1
  echo "error: the fit stretch holds no whole period of the tone"
  quit 1
end
linearize v(outp) v(outn)
let fit_time = time
let fit_in = (fit_time ge t_fit_param) * (fit_time lt t_fit_param + $n_fit/f_tone_param)
let fit_out = v(outp) - v(outn)
let fit_w = 2*pi*f_tone_param
let fit_a = 2*mean(fit_out*sin(fit_w*fit_time)*fit_in)/mean(fit_in)
let fit_b = 2*mean(fit_out*cos(fit_w*fit_time)*fit_in)/mean(fit_in)
let fit_c = mean(fit_out*fit_in)/mean(fit_in)
set fit_a = $&fit_a
set fit_b = $&fit_b
set fit_c = $&fit_c
let tone_peak_mv = 1000*sqrt(fit_a^2 + fit_b^2)
echo "fitted output tone: $&tone_peak_mv mV peak differential, offset $fit_c V"
setplot previous

* find the last time out of bounds after the toggle
let after = time gt t_toggle
let fit_err = v(outp) - v(outn) - (($fit_a)*sin(w_tone*time) + ($fit_b)*cos(w_tone*time) + ($fit_c))
let last_out = vecmax((abs(fit_err) gt 2m)*after*time)
let last_cm = vecmax((cm_worst gt 20m)*after*time)
let out_settle_us = 1e6*(last_out - t_toggle)
let cm_settle_us = 1e6*(last_cm - t_toggle)
let range_settle_us = out_settle_us
if cm_settle_us gt out_settle_us
  let range_settle_us = cm_settle_us
end
if range_settle_us lt 0
  let range_settle_us = 0
end
echo "output settled $&out_settle_us us after the toggle, common mode $&cm_settle_us us"
let fit_err_mv = 1000*vecmax(abs(fit_err)*(time ge t_fit_param))
echo "largest output error over the fit stretch: $&fit_err_mv mV"

* find the largest move of each bias line after the toggle
meas tran vbn_0 find v(xdut.vbn) at=$&t_toggle
meas tran vbnc_0 find v(xdut.vbnc) at=$&t_toggle
meas tran vbp_0 find v(xdut.vbp) at=$&t_toggle
meas tran vbpc_0 find v(xdut.vbpc) at=$&t_toggle
let droop_vbn_mv = 1000*vecmax(abs(v(xdut.vbn) - vbn_0)*after)
let droop_vbnc_mv = 1000*vecmax(abs(v(xdut.vbnc) - vbnc_0)*after)
let droop_vbp_mv = 1000*vecmax(abs(v(xdut.vbp) - vbp_0)*after)
let droop_vbpc_mv = 1000*vecmax(abs(v(xdut.vbpc) - vbpc_0)*after)
echo "bias line moves: vbn $&droop_vbn_mv, vbnc $&droop_vbnc_mv, vbp $&droop_vbp_mv, vbpc $&droop_vbpc_mv mV"
let bias_droop_mv = max(max(droop_vbn_mv, droop_vbnc_mv), max(droop_vbp_mv, droop_vbpc_mv))

* compare the range lines with their bias lines at the end
let n_end = length(time) - 1
let line_vbn_mv = 1000*(v(xdut.vbn_r)[n_end] - v(xdut.vbn)[n_end])
let line_vbnc_mv = 1000*(v(xdut.vbnc_r)[n_end] - v(xdut.vbnc)[n_end])
let line_vbp_mv = 1000*(v(xdut.vbp_r)[n_end] - v(xdut.vbp)[n_end])
let line_vbpc_mv = 1000*(v(xdut.vbpc_r)[n_end] - v(xdut.vbpc)[n_end])
echo "range lines less bias lines at the end: vbn_r $&line_vbn_mv, vbnc_r $&line_vbnc_mv, vbp_r $&line_vbp_mv, vbpc_r $&line_vbpc_mv mV"

wrdata rangechange.txt fit_err cm_worst v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn_r) v(xdut.vbnc_r) v(xdut.vbp_r) v(xdut.vbpc_r)
print range_settle_us bias_droop_mv
.endc
.end
