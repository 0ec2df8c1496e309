kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "gm_eff"
figure = "gm.gm_us"
unit = "uS"
min = 250

[[spec]]
name = "energy_per_bit"
about = "energy per decoded bit"
figure = "decode.energy_pj"
unit = "pJ"
max = 120
stretch = true
corners = ["tt"]
