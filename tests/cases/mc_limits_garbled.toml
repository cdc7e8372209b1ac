# the unit_sigma row with its samples line missing the equals sign
[[spec]]
name = "unit_sigma"
figure = "mc.unit_dev_pct"
max = 0.5
unit = "%"
samples 40
statistic = "sigma"
