* whole filter with the ADC switches held, for the buffer loop probe
.param ac_in=1 vin_dc=0 adc_track=1
vsup vdd 0 {vdd}
vinp inps 0 dc {1.2 + vin_dc/2} ac {0.5*ac_in}
vinn inns 0 dc {1.2 - vin_dc/2} ac {-0.5*ac_in}
rinp inps inp 10k
rinn inns inn 10k

* hold the track switches on or off and the reset switches off
etrk trks 0 vdd 0 {adc_track}
rtrk trks trk 10k
vrst rsts 0 0
rrst rsts rst 10k

.include benches/include/adc_fixture.sp
.include benches/include/trim_search.sp
.control
* the operating point for the common-mode check
op
.endc
.include benches/include/cm_check.sp
.end
