kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "cap"
figure = "decap_ac.d12_cap_ff"
min = 58

[[spec]]
name = "density_stretch"
figure = "decap_ac.d12_density_ratio"
min = 1.5
stretch = true

[[spec]]
name = "leak_stretch"
figure = "decap_ac.d12_leak_per_ff_ratio"
max = 1.0
stretch = true
