# limits of the config cases
kind = "analog"

[[corner]]
name = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
