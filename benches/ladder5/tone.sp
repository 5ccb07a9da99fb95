* full-scale 5 kHz tone through the fifth-order filter in the 50 kHz range
.param tone_range=0 f_tone=5k
.include benches/ladder5/include/tone_body.sp
.end
