* av_spare_x2n2 stand-in: X follows A and Y is the inverse of C, each through a resistance
* of 2.5 kohm up and 5 kohm down, so every delay and transition is known by hand
.subckt av_spare_x2n2 A B C D X Y L_LO VDD VSS
ca A VSS 3f
cc C VSS 2f
ex xi VSS A VSS 1
bx xi X i = (v(xi) - v(X)) / (v(xi) > v(X) ? 2.5k : 5k)
ey yi VSS VDD C 1
by yi Y i = (v(yi) - v(Y)) / (v(yi) > v(Y) ? 2.5k : 5k)
rl L_LO VSS 1k
.ends av_spare_x2n2
