# the unit_sigma row without its corners
[[spec]]
name = "unit_sigma"
figure = "mc.unit_dev_pct"
max = 0.5
unit = "%"
samples = 40
statistic = "sigma"
at = {temp = [-40, 27, 85]}
