# rows of a small synthetic run, the rest in rows.toml
include = "tests/cases/plots/rows.toml"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -60.0
unit = "dB"
about = "THD at 10 kHz"

[[spec]]
name = "gain_mismatch"
figure = "dc.gain"
min = 15.84
max = 16.16
unit = "V/V"
about = "Closed-loop gain under mismatch"
samples = 2
