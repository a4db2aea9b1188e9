include = "signoff/avrow.limits.toml"
name = "avrow_broken"

[vars]
deck = "benches/tie_dc.sp"
layout = "build/cells"

[library]
cells = ["av_tap", "av_tiehi", "av_tielo", "av_decap_12", "av_spare_x2n2"]
layout = "$layout/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
lef = ["lef/{cell}.lef"]
verilog = "cells/{cell}/{cell}.v"
tap = "av_tap"

[[bench]]
name = "tie_dc"
deck = "$deck"
