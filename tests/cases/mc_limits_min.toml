# the mc_inl row with a lower bound as well
[[spec]]
name = "mc_inl"
figure = "mc.inl_lsb"
min = 0.001
max = 0.1
unit = "LSB"
samples = 40
