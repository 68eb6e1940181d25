[[corner]]
name = "tt"
vdd = 1.8

[[spec]]
name = "gain_up"
figure = "sparam.gain_up_db"
unit = "dB"
