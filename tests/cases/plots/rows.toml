[[spec]]
name = "comparator_offset"
figure = "comp.offset_mv"
max = 2.0
unit = "mV"
about = "Comparator offset, sigma"
samples = 2
statistic = "sigma"

[[spec]]
name = "bandwidth"
figure = "ac.bw_khz"
min = 250.0
unit = "kHz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0.0
about = "Logic bench failures"
