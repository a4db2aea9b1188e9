* decap capacitance at 1 MHz, density and leakage per fF, av_decap_12 against sg13g2_decap_8

xd12 VDD_D12 VSS av_decap_12
xkit VDD_KIT VSS sg13g2_decap_8
vd12 VDD_D12 0 dc {vdd} ac 1
vkit VDD_KIT 0 dc {vdd} ac 1
vss VSS 0 0

.control
op
* a source's current is positive into its + node, so the supply delivers -i
let leak_d12 = -i(vd12)
let leak_kit = -i(vkit)

ac lin 1 1meg 1meg
* cell areas in um2, 12 and 7 sites of 0.48 x 3.78 um
let area_d12 = 21.7728
let area_kit = 12.7008
let omega = 2 * pi * real(frequency)
let d12_cap = -imag(i(vd12)) / omega * 1e15
let kit_cap = -imag(i(vkit)) / omega * 1e15
let d12_density = d12_cap / area_d12
let kit_density = kit_cap / area_kit
let d12_density_ratio = d12_density / kit_density

let d12_leak = op1.leak_d12 * 1e12
let kit_leak = op1.leak_kit * 1e12
let d12_leak_per_ff = d12_leak / d12_cap
let kit_leak_per_ff = kit_leak / kit_cap
let d12_leak_per_ff_ratio = d12_leak_per_ff / kit_leak_per_ff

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
