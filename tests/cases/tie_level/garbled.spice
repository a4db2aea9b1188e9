* tie level case: the subcircuit is never closed and names no cell
.subckt
r1 VDD L_LO
