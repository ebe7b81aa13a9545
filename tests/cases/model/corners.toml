kind = "models"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "vout"
min = 3.1

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = -20
