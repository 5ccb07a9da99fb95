* start-up and full-scale 5 kHz tone of the fifth-order filter in the 50 kHz range
.param tone_range=0 f_tone=5k run_time=300u
.include benches/ladder5/include/transient_body.sp
.end
