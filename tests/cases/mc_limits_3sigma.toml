# the unit_sigma row judged by its 3 sigma
[[spec]]
name = "unit_sigma"
figure = "mc.unit_dev_pct"
max = 0.5
unit = "%"
samples = 40
statistic = "3sigma"
corners = ["tt"]
at = {temp = [27]}
