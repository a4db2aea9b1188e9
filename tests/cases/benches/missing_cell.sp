* tie_dc with av_tiehi renamed to a cell that does not exist

* loaded, from the shared rails
xhi L_HI VDD VSS av_nosuch
xlo L_LO VDD VSS av_tielo
xkhi K_HI VDD VSS sg13g2_tiehi
xklo K_LO VDD VSS sg13g2_tielo
ihi L_HI 0 10u
ilo 0 L_LO 10u
ikhi K_HI 0 10u
iklo 0 K_LO 10u
vdd VDD 0 {vdd}
vss VSS 0 0

* unloaded, each on its own supply
xhi_leak N_HI VDD_HI VSS av_nosuch
xlo_leak N_LO VDD_LO VSS av_tielo
xkhi_leak NK_HI VDD_KHI VSS sg13g2_tiehi
xklo_leak NK_LO VDD_KLO VSS sg13g2_tielo
vdd_hi VDD_HI 0 {vdd}
vdd_lo VDD_LO 0 {vdd}
vdd_khi VDD_KHI 0 {vdd}
vdd_klo VDD_KLO 0 {vdd}

.control
op

let hi_drop = (v(VDD) - v(L_HI)) * 1e3
let kit_hi_drop = (v(VDD) - v(K_HI)) * 1e3
let lo_rise = (v(L_LO) - v(VSS)) * 1e3
let kit_lo_rise = (v(K_LO) - v(VSS)) * 1e3

* a source's current is positive into its + node, so the supply delivers -i
let hi_leak = -i(vdd_hi) * 1e12
let lo_leak = -i(vdd_lo) * 1e12
let kit_hi_leak = -i(vdd_khi) * 1e12
let kit_lo_leak = -i(vdd_klo) * 1e12
let hi_leak_ratio = hi_leak / kit_hi_leak
let lo_leak_ratio = lo_leak / kit_lo_leak

echo "hi_drop_mv = $&hi_drop"
echo "kit_hi_drop_mv = $&kit_hi_drop"
echo "lo_rise_mv = $&lo_rise"
echo "kit_lo_rise_mv = $&kit_lo_rise"
echo "hi_leak_pa = $&hi_leak"
echo "kit_hi_leak_pa = $&kit_hi_leak"
echo "hi_leak_ratio = $&hi_leak_ratio"
echo "lo_leak_pa = $&lo_leak"
echo "kit_lo_leak_pa = $&kit_lo_leak"
echo "lo_leak_ratio = $&lo_leak_ratio"
.endc
.end
