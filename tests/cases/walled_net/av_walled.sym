# net Z has contacts on both sides of net W, which runs straight from the n-channel row to the
# p-channel row, so one of the two cannot be connected
cell av_walled
sites 6
port VDD power

columns 0.96 1.92
row nmos w=0.64 from=0 contacts=1 Z A W A Z
row pmos w=1.00 from=0 contacts=1 VDD A W A VDD
