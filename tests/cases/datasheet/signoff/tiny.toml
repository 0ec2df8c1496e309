include = "signoff/tiny.limits.toml"

[[spec]]
name = "cm_error"
figure = "gm.cm_err_mv"
unit = "mV"
min = -30
max = 30
