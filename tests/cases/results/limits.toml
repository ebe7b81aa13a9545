kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "output"
figure = "steady.vout_mean"
min = 3.10
unit = "V"
about = "mean output at 10 uA"

[[spec]]
name = "current"
figure = "powerdown.idd_na"
max = 300
unit = "nA"
about = "supply current while powered down"
corners = ["fast"]

[[bench]]
name = "steady"
deck = "benches/steady.sp"
