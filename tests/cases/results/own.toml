include = "limits.toml"

[[spec]]
name = "reach"
figure = "steady.vout_mean"
min = 3.45
unit = "V"
about = "mean output at 10 uA, typical corner"
corners = ["tt"]
stretch = true
