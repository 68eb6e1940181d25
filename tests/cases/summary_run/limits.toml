kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

# GAIN AND MATCH
[[spec]]
name = "s21_3432"
figure = "sparam.s21_3432_db"
min = 10
unit = "dB"

[[spec]]
name = "s21_3960"
figure = "sparam.s21_3960_db"
min = 10
unit = "dB"

[[spec]]
name = "s21_4488"
figure = "sparam.s21_4488_db"
min = 10
unit = "dB"

[[spec]]
name = "s21_mismatch"
figure = "sparam.s21_min_db"
min = 10
unit = "dB"
samples = 20

[[spec]]
name = "s11_band0"
figure = "sparam.s11_band0_db"
max = -7
unit = "dB"

[[spec]]
name = "s11_band1"
figure = "sparam.s11_band1_db"
max = -7
unit = "dB"

[[spec]]
name = "s11_band2"
figure = "sparam.s11_band2_db"
max = -7
unit = "dB"

# NOISE
[[spec]]
name = "nf_3432"
figure = "noise.nf_3432_db"
max = 5.0
at = {vdd = [1.62, 1.8, 1.98]}
unit = "dB"

[[spec]]
name = "nf_3960"
figure = "noise.nf_3960_db"
max = 5.0
at = {vdd = [1.62, 1.8, 1.98]}
unit = "dB"

[[spec]]
name = "nf_4488"
figure = "noise.nf_4488_db"
max = 5.0
at = {vdd = [1.62, 1.8, 1.98]}
unit = "dB"

# STABILITY
[[spec]]
name = "k_min"
figure = "sparam.k_min"
min = 1

[[spec]]
name = "delta_max"
figure = "sparam.delta_max"
max = 1

# WHOLE CIRCUIT
[[spec]]
name = "whole_tt"
figure = "whole.gain_min_db"
min = 10
unit = "dB"
corners = ["tt"]
reason = "the whole circuit must work at the typical corner before the corners close"

[[spec]]
name = "whole"
figure = "whole.gain_min_db"
min = 10
unit = "dB"
