# small specification for the datasheet table tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "cutoff"
figure = "ac.cutoff_khz"
min = 45
max = 55
unit = "kHz"
about = "-3 dB cutoff"

[[spec]]
name = "thd_mismatch"
figure = "tone.thd_db"
max = -46
unit = "dB"
samples = 3
about = "THD in every mismatch sample"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 80
unit = "uA"
corners = ["tt"]
reason = "typical only in the specification"
about = "supply current at typical"

[[spec]]
name = "model_cutoff"
figure = "model.cutoff_error_pct"
max = 3
unit = "%"
about = "model cutoff error"

[[spec]]
name = "model_thd"
figure = "model.thd_db"
max = -55
unit = "dB"
stretch = true
about = "THD from the model"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 3
unit = "mV"
samples = 4
statistic = "sigma"
stretch = true
about = "offset sigma over mismatch samples"
