* av_tiehi whose device names a model that does not exist
.subckt av_tiehi L_HI VDD VSS
x1 VDD L_HI VSS nokit_device
.ends av_tiehi
