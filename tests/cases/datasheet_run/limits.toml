kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

[[spec]]
name = "gain_up"
figure = "sparam.gain_up_db"
min = 10
unit = "dB"
about = "gain, least at tt"

[[spec]]
name = "gain_down"
figure = "sparam.gain_down_db"
min = 10
unit = "dB"
about = "gain, least at slow"

[[spec]]
name = "loss_up"
figure = "sparam.loss_up_db"
max = -7
unit = "dB"
about = "return loss, greatest at slow"

[[spec]]
name = "loss_down"
figure = "sparam.loss_down_db"
max = -7
unit = "dB"
about = "return loss, greatest at tt"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5.0
at = {vdd = [1.62, 1.8, 1.98]}
unit = "dB"
about = "noise figure at three supplies"

[[spec]]
name = "gain_mismatch"
figure = "sparam.gain_min_db"
min = 10
unit = "dB"
about = "gain over mismatch samples"
samples = 4

[[spec]]
name = "settle"
figure = "wake.settle_ns"
max = 200
unit = "ns"
about = "wake-up time"

[[spec]]
name = "leak"
figure = "power.pd_ua"
max = 2
unit = "uA"
about = "power-down current"
stretch = true
corners = ["fast"]
reason = "stated at the fast corner only"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1
unit = "dB"
about = "model gain error"
