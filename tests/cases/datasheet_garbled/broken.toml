[[spec]
name = "gain_up"
