[av_tiehi]
footprint = "tiehi"
about = "constant 1 on L_HI"
