* input-referred noise of one range cell and of its sources, 10 Hz to 1 MHz
* The configuration sets low_range (0 for the 50 kHz range, 1 for 10 kHz).
vsup vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 50meg
xbias iref vbn vbnc vbp vbpc vdd 0 gmc_bias
erange range 0 vdd 0 {low_range}
xrange range rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_range

* cmc from a replica of the cmfb's cascoded unit diode at its 0.667 uA
icmc cmc 0 0.667u
xcmcd pd cmc vdd vdd sg13_hv_pmos w=4u l=20u
xcmcc cmc vbpc pd vdd sg13_hv_pmos w=8u l=1u

* inputs around vcm, outputs held at vcm
vcm cm 0 1.2
vdiff vd 0 dc 0 ac 1
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5
voutp outp 0 1.2
voutn outn 0 1.2
xcell inp inn outp outn cmc rs vbn vbnc vbp vbpc vbn_r vbnc_r vbp_r vbpc_r vdd 0 gmc_gm_range

* output currents as noiseless voltages, 1 V per A, so the noise output is the
* differential output current and the input-referred noise is that over Gm
hp np 0 voutp 1
hn nn 0 voutn 1

.control
option keepopinfo
op
* current each output pushes into its holding source: the replica cmc sets the
* output sources, so this is their surplus over the mirrors (the CMFB nulls it)
let iout_p_na = i(voutp)*1e9
let iout_n_na = i(voutn)*1e9
print iout_p_na iout_n_na

noise v(np,nn) vdiff dec 20 10 1meg 1
* the spectra with each device's sources, from the plot before the integrated one
setplot previous
* 20 points a decade from 10 Hz: 100 Hz is point 20, 1 kHz point 40, 10 kHz point 60
let gm_s = onoise_spectrum/inoise_spectrum
let gm_us = gm_s[40]*1e6

* frequency where a power ratio (flicker over white) falls through 1, in log
* interpolation between the last point above 1 and the first below
define crn(rr) exp(ln(frequency[mean(rr gt 1)*length(rr)-1]) + ln(rr[mean(rr gt 1)*length(rr)-1])/(ln(rr[mean(rr gt 1)*length(rr)-1])-ln(rr[mean(rr gt 1)*length(rr)])) * (ln(frequency[mean(rr gt 1)*length(rr)])-ln(frequency[mean(rr gt 1)*length(rr)-1])))

* each source of the cell, both sides, always-on unit and range units together:
* flicker power (fl_) and whole power (tot_) at the output. The kit's PSP names
* two sources of a device _flicker, one of them zero here (no edge device); the
* name reads the other, which carries the device's 1/f noise.
set pf = .nsg13_hv_pmos_flicker
set pt = .nsg13_hv_pmos
set nf = .nsg13_hv_nmos_flicker
set nt = .nsg13_hv_nmos
set rt = .nr1
foreach g tail tail_casc input load fb fb_casc mirror mirror_casc out out_casc switch
  let fl_$g = 0*frequency
  let tot_$g = 0*frequency
end
foreach d xmta xmtra xmtb xmtrb
  let fl_tail = fl_tail + onoise_n.xcell.$d$pf^2
  let tot_tail = tot_tail + onoise_n.xcell.$d$pt^2
end
foreach d xmtca xmtcb
  let fl_tail_casc = fl_tail_casc + onoise_n.xcell.$d$pf^2
  let tot_tail_casc = tot_tail_casc + onoise_n.xcell.$d$pt^2
end
foreach d xmia xmib
  let fl_input = fl_input + onoise_n.xcell.$d$pf^2
  let tot_input = tot_input + onoise_n.xcell.$d$pt^2
end
foreach d xmla xmlra xmlb xmlrb
  let fl_load = fl_load + onoise_n.xcell.$d$nf^2
  let tot_load = tot_load + onoise_n.xcell.$d$nt^2
end
foreach d xmfa xmfra xmfb xmfrb
  let fl_fb = fl_fb + onoise_n.xcell.$d$nf^2
  let tot_fb = tot_fb + onoise_n.xcell.$d$nt^2
end
foreach d xmfca xmfrca xmfcb xmfrcb
  let fl_fb_casc = fl_fb_casc + onoise_n.xcell.$d$nf^2
  let tot_fb_casc = tot_fb_casc + onoise_n.xcell.$d$nt^2
end
foreach d xmma xmmra xmmb xmmrb
  let fl_mirror = fl_mirror + onoise_n.xcell.$d$nf^2
  let tot_mirror = tot_mirror + onoise_n.xcell.$d$nt^2
end
foreach d xmmca xmmrca xmmcb xmmrcb
  let fl_mirror_casc = fl_mirror_casc + onoise_n.xcell.$d$nf^2
  let tot_mirror_casc = tot_mirror_casc + onoise_n.xcell.$d$nt^2
end
foreach d xmoa xmora xmob xmorb
  let fl_out = fl_out + onoise_n.xcell.$d$pf^2
  let tot_out = tot_out + onoise_n.xcell.$d$pt^2
end
foreach d xmoca xmorca xmocb xmorcb
  let fl_out_casc = fl_out_casc + onoise_n.xcell.$d$pf^2
  let tot_out_casc = tot_out_casc + onoise_n.xcell.$d$pt^2
end
let fl_switch = onoise_n.xcell.xms.nsg13_hv_pmos_flicker^2
let tot_switch = onoise_n.xcell.xms.nsg13_hv_pmos^2

* the string's 40 segments, thermal (their 1/f part is a millionth of it)
let tot_string = 0*frequency
let k = 1
while k le 40
  set seg = "xr$&k"
  let tot_string = tot_string + onoise_n.xcell.$seg$rt^2
  let k = k + 1
end
let string_nv = sqrt(tot_string[40])/gm_s[40]*1e9
print string_nv

* each source: input-referred density at 1 kHz, its white part, and its 1/f
* corner (flicker equal to white; 0.01 kHz for below 10 Hz, 1000 for above 1 MHz);
* the largest source is the one with the most flicker at 100 Hz
let fl_cell = 0*frequency
let fl_max = 0
let corner_max = 0
set largest = none
set s_nv = _nv
set s_white = _white_nv
set s_corner = _corner_khz
foreach g tail tail_casc input load fb fb_casc mirror mirror_casc out out_casc switch
  let fl = fl_$g
  let tot = tot_$g
  let fl_cell = fl_cell + fl
  let nv = sqrt(tot[40])/gm_s[40]*1e9
  let white = sqrt(tot[40] - fl[40])/gm_s[40]*1e9
  let ratio = fl/(tot - fl + 1e-60)
  if ratio[0] le 1
    let corner = 0.01
  else
    if ratio[length(ratio)-1] gt 1
      let corner = 1000
    else
      let corner = crn(ratio)/1e3
    end
  end
  if fl[20] gt fl_max
    let fl_max = fl[20]
    let corner_max = corner
    set largest = $g
  end
  set name = $g$s_nv
  echo $name = $&nv
  set name = $g$s_white
  echo $name = $&white
  set name = $g$s_corner
  echo $name = $&corner
end
echo largest source: $largest
let largest_corner_khz = corner_max
print largest_corner_khz

* the whole cell, input-referred: density, white floor, 1/f corner, and the
* noise from 100 Hz to 10 kHz
let in_nv_100hz = inoise_spectrum[20]*1e9
let in_nv_1khz = inoise_spectrum[40]*1e9
let in_nv_10khz = inoise_spectrum[60]*1e9
let white_cell = onoise_spectrum^2 - fl_cell
let white_nv = sqrt(white_cell[40])/gm_s[40]*1e9
let corner_khz = crn(fl_cell/white_cell)/1e3
let in_power = integ(inoise_spectrum^2)
let in_uvrms_100_10k = sqrt(in_power[60] - in_power[20])*1e6
print gm_us white_nv in_nv_100hz in_nv_1khz in_nv_10khz corner_khz in_uvrms_100_10k

* the spectrum, for plots
wrdata gmnoise_density.txt inoise_spectrum
.endc
.end
