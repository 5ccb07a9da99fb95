* transadmittance peaking of the cell fed from node 2 in gmc_int1
* The cell's local loop cannot be broken in an extracted gmc_int1, so its
* closed-loop transadmittance Y(f) is read at the block's pins instead. V1 is
* held at vcm by sources, so the termination cell and the capacitor carry no
* signal, and V2 drives xg21 alone, the only cell whose inputs are V2. The
* bench prints the peak of |Y(f)|/|Y(1 kHz)| from 100 kHz to 50 MHz and its
* frequency, and the -3 dB frequency of |Y|, at rest and with V2 at its
* full-scale peak of either sign. Above 50 MHz the cell's capacitive
* feedthrough lifts |Y| again, so the peak is not searched there.
.include cells/gmc_bias.spice

vsup vdd 0 {vdd}

* reference current with its leakage path
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias

* common mode from the ADC
vcmsrc vcms 0 1.2
rcm vcms vcm 10k

* node 1 held at vcm, its sources reading the output current
vv1p v1p 0 1.2
vv1n v1n 0 1.2

* node 2 driven differentially
vv2p v2p 0 dc 1.2 ac 0.5
vv2n v2n 0 dc 1.2 ac -0.5

* the integrator with its common-mode loop closed
xdut v1p v1n v2p v2n vcm cmc cmc vbn vbnc vbp vbpc vdd 0 gmc_int1

.control
optran 0 0 0 50n 150u 0

* peak of |Y| against its 1 kHz value from 100 kHz to 50 MHz, and its -3 dB frequency, for each case
* Each case keeps its figures in variables, because the next ac analysis opens
* a new plot.

* at rest
ac dec 40 1k 100meg
let y = i(vv1p) - i(vv1n)
let ratio = db(mag(y)/mag(y[0]))
let inband = (real(frequency) ge 100e3)*(real(frequency) le 50e6)
let masked = ratio*inband - 1000*(1 - inband)
let peak = vecmax(masked)
let peak_at = vecmax((masked ge peak)*real(frequency))
let gm_low = mag(y[0])*1e6
set rest_db = $&peak
set rest_hz = $&peak_at
set rest_gm = $&gm_low
meas ac rest_bw_hz when ratio=-3.0103

* V2 at its full-scale peak near cutoff (0.632 V differential), both signs
alter vv2p dc = 1.516
alter vv2n dc = 0.884
ac dec 40 1k 100meg
let y = i(vv1p) - i(vv1n)
let ratio = db(mag(y)/mag(y[0]))
let inband = (real(frequency) ge 100e3)*(real(frequency) le 50e6)
let masked = ratio*inband - 1000*(1 - inband)
let peak = vecmax(masked)
let peak_at = vecmax((masked ge peak)*real(frequency))
set up_db = $&peak
set up_hz = $&peak_at
meas ac up_bw_hz when ratio=-3.0103

alter vv2p dc = 0.884
alter vv2n dc = 1.516
ac dec 40 1k 100meg
let y = i(vv1p) - i(vv1n)
let ratio = db(mag(y)/mag(y[0]))
let inband = (real(frequency) ge 100e3)*(real(frequency) le 50e6)
let masked = ratio*inband - 1000*(1 - inband)
let peak = vecmax(masked)
let peak_at = vecmax((masked ge peak)*real(frequency))
set down_db = $&peak
set down_hz = $&peak_at
meas ac down_bw_hz when ratio=-3.0103

* print every case and the largest peak
let rest_gm_us = $rest_gm
let rest_peak_db = $rest_db
let rest_peak_hz = $rest_hz
let up_peak_db = $up_db
let up_peak_hz = $up_hz
let down_peak_db = $down_db
let down_peak_hz = $down_hz
let peak_db = rest_peak_db
let peak_hz = rest_peak_hz
if up_peak_db gt peak_db
  let peak_db = up_peak_db
  let peak_hz = up_peak_hz
end
if down_peak_db gt peak_db
  let peak_db = down_peak_db
  let peak_hz = down_peak_hz
end
print rest_gm_us rest_peak_db rest_peak_hz up_peak_db up_peak_hz down_peak_db down_peak_hz peak_db peak_hz
.endc
.end
