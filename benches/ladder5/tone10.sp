* full-scale 1 kHz tone through the fifth-order filter in the 10 kHz range
.param tone_range=1 f_tone=1k
.include benches/ladder5/include/tone_body.sp
.end
