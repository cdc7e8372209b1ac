# rows of other benches only
kind = "analog"

[[spec]]
name = "full_scale"
figure = "fullscale.i_fs_ua"
min = 144
max = 176

[[spec]]
name = "noise"
figure = "noise.in_na"
max = 25
