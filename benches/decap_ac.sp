* decap capacitance at 1 MHz, density and leakage per fF, the avrow decaps against sg13g2_decap_8

xd6 VDD_D6 VSS av_decap_6
xd12 VDD_D12 VSS av_decap_12
xd24 VDD_D24 VSS av_decap_24
xkit VDD_KIT VSS sg13g2_decap_8
vd6 VDD_D6 0 dc {vdd} ac 1
vd12 VDD_D12 0 dc {vdd} ac 1
vd24 VDD_D24 0 dc {vdd} ac 1
vkit VDD_KIT 0 dc {vdd} ac 1
vss VSS 0 0

.control
op
* a source's current is positive into its + node, so the supply delivers -i
let leak_d6 = -i(vd6)
let leak_d12 = -i(vd12)
let leak_d24 = -i(vd24)
let leak_kit = -i(vkit)

ac lin 1 1meg 1meg
* cell areas in um2, 6, 12, 24 and 7 sites of 0.48 x 3.78 um
let area_d6 = 10.8864
let area_d12 = 21.7728
let area_d24 = 43.5456
let area_kit = 12.7008
let omega = 2 * pi * real(frequency)
let d6_cap = -imag(i(vd6)) / omega * 1e15
let d12_cap = -imag(i(vd12)) / omega * 1e15
let d24_cap = -imag(i(vd24)) / omega * 1e15
let kit_cap = -imag(i(vkit)) / omega * 1e15
let kit_density = kit_cap / area_kit
let d6_density_ratio = d6_cap / area_d6 / kit_density
let d12_density = d12_cap / area_d12
let d12_density_ratio = d12_density / kit_density
let d24_density_ratio = d24_cap / area_d24 / kit_density

let kit_leak = op1.leak_kit * 1e12
let kit_leak_per_ff = kit_leak / kit_cap
let d6_leak_per_ff_ratio = op1.leak_d6 * 1e12 / d6_cap / kit_leak_per_ff
let d12_leak = op1.leak_d12 * 1e12
let d12_leak_per_ff = d12_leak / d12_cap
let d12_leak_per_ff_ratio = d12_leak_per_ff / kit_leak_per_ff
let d24_leak_per_ff_ratio = op1.leak_d24 * 1e12 / d24_cap / kit_leak_per_ff

echo "d6_cap_ff = $&d6_cap"
echo "d6_density_ratio = $&d6_density_ratio"
echo "d6_leak_per_ff_ratio = $&d6_leak_per_ff_ratio"
echo "d24_cap_ff = $&d24_cap"
echo "d24_density_ratio = $&d24_density_ratio"
echo "d24_leak_per_ff_ratio = $&d24_leak_per_ff_ratio"
echo "d12_cap_ff = $&d12_cap"
echo "kit_d8_cap_ff = $&kit_cap"
echo "d12_density_ff_um2 = $&d12_density"
echo "kit_d8_density_ff_um2 = $&kit_density"
echo "d12_density_ratio = $&d12_density_ratio"
echo "d12_leak_pa = $&d12_leak"
echo "kit_d8_leak_pa = $&kit_leak"
echo "d12_leak_per_ff_pa = $&d12_leak_per_ff"
echo "kit_d8_leak_per_ff_pa = $&kit_leak_per_ff"
echo "d12_leak_per_ff_ratio = $&d12_leak_per_ff_ratio"
.endc
.end
