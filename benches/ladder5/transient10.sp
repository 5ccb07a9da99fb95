* start-up and full-scale 1 kHz tone of the fifth-order filter in the 10 kHz range
.param tone_range=1 f_tone=1k run_time=1.5m
.include benches/ladder5/include/transient_body.sp
.end
