include = "signoff/filter.limits.toml"

[[cell]]
name = "gmc_int2"
layout = "build/gds/gmc_int2.gds"
parasitics = "c"

[[spec]]
name = "buffer_slew"
figure = "bufslew.slew_v_per_us"
min = 1
unit = "V/us"
about = "slower edge of the buffer"
