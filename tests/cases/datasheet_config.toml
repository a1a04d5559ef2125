include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "frequency"
figure = "oscillator.freq_khz"
min = 6.5
max = 13.5
unit = "kHz"

[[spec]]
name = "buffer_stability_supply_temp"
figure = "buffer_stability.phase_margin_deg"
min = 60
unit = "deg"
at = {temp = [0, 70]}

[[spec]]
name = "multiplier_offset"
figure = "multiplier_offset.offset_mv"
unit = "mV"
samples = 20
statistic = "3sigma"
stretch = true

[[spec]]
name = "lock_divider"
figure = "channel_lock.divider"
max = 0.9
