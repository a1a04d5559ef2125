[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70

[[spec]]
name = "lock"
figure = "channel_lock.err_mv"
max = 25
unit = "mV"

[[spec]]
name = "small_metric_mismatch"
figure = "channel_small_mm.err_mv"
max = 60
unit = "mV"
samples = 3

[[spec]]
name = "small_metric_3mv"
figure = "channel_stretch.err_mv"
max = 60
unit = "mV"
corners = ["tt"]
reason = "a stretch row at typical only"
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.lock_time_error_pct"
max = 25
unit = "%"

[[spec]]
name = "path_offset"
figure = "path_offset.offset_mv"
min = -1.5
max = 1.5
unit = "mV"
samples = 20
statistic = "3sigma"

[[spec]]
name = "dither_purity"
figure = "dither_purity.atten_2f_db"
min = 40
unit = "dB"
