kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "two_sided"
figure = "bench.error_db"
min = -1.0
max = 1.0
unit = "dB"

[[spec]]
name = "min_only"
figure = "bench.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "max_only"
figure = "bench.noise_nv"
max = 25
unit = "nV/rtHz"

[[spec]]
name = "max_only_stretch"
figure = "bench.noise_nv"
max = 15
unit = "nV/rtHz"
stretch = true

[[spec]]
name = "sampled"
figure = "bench.offset_mv"
min = -20
max = 20
unit = "mV"
samples = 3

[[spec]]
name = "model_row"
figure = "model.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "absent"
figure = "bench.absent_us"
max = 10
unit = "us"
corners = ["tt"]
reason = "the typical corner only"
