# av_decap_6, av_decap_12 and av_decap_24

The library's decaps are decoupling capacitors of 6, 12 and 24 sites, each made of thin-oxide MOS gates between the rails. They are drawn by `avrow cell decap --sites N` and have the LEF class CORE SPACER, as the kit's decaps do. Their Liberty marks them `dont_touch`, `dont_use` and `is_decap_cell`, as the kit marks sg13g2_decap_8, so no flow maps to them, sizes them or lists them by hand. They are placed by the flow's insertion scripts. This description covers all three, and av_decap_12 is the one that the specification compares with the kit.

| pin | direction | use |
|---|---|---|
| VDD | inout | power |
| VSS | inout | ground |

| cell | size (um) | area (um2) | n-channel gate (on VDD) | p-channel gate (on VSS) | gate area (um2) |
|---|---|---|---|---|---|
| av_decap_6 | 2.88 x 3.78 | 10.8864 | 1 finger, w 0.60, l 1.63 | 1 finger, w 1.24, l 1.63 | 2.999 |
| av_decap_12 | 5.76 x 3.78 | 21.7728 | 2 fingers, w 0.60, l 2.065 | 3 fingers, w 1.24, l 1.25 | 7.128 |
| av_decap_24 | 11.52 x 3.78 | 43.5456 | 4 fingers, w 0.60, l 2.28 | 5 fingers, w 1.24, l 1.75 | 16.322 |

Each n-channel device has its source, drain and bulk on VSS, and each p-channel device on VDD.

## Design

Both devices are in strong inversion with the full supply across the oxide, which gives the most capacitance per um2 that the thin oxide offers. Each gate is tied straight to the opposite rail, as in sg13g2_decap_8.

The p-channel diffusion fills the whole height that the rules allow inside the NWell (y = 2.06 to 3.30 um). The n-channel diffusion could be 0.96 um high but is held to 0.60 um (y = 0.48 to 1.08 um). The n-channel gate leaks about six times as much per fF as the p-channel gate, and at 0.96 um av_decap_12 would leak more per fF than sg13g2_decap_8.

The n-channel gates are joined by a poly strap above their diffusion and carried up the left side of the cell by a poly riser to a contact just under the VDD rail. The p-channel gates are joined below theirs and carried down the right side in the same way to a contact just above the VSS rail. Each source/drain column between two fingers has one contact, next to its device's own rail, and a Metal1 tab joins it to the rail. Metal1 is therefore only the rails and short tabs. The VSS tabs end 0.76 um above the cell's bottom edge and the VDD tabs start 0.76 um below its top edge. Every Metal1 shape is part of the VDD or VSS pin in the LEF, so a router sees all of it. Metal1 tracks 3 to 6 are free across the whole cell.

Diffusion keeps 0.11 um and poly 0.09 um from the cell's sides, so the cell abuts itself and the kit's cells in either orientation.

## Fingers

A decap is there for the clock's edges, so its capacitance must hold at clock frequencies. The charge reaches the middle of a channel through the channel itself, and a long finger loses its capacitance well below 1 GHz. The first av_decap_12, with single fingers 4.51 um long, kept 57% of its 1 MHz capacitance at 1 GHz with its channels in 8 segments and 53% in the kit's RF mode (`checks/decap_freq.py` on its extracted netlist, 2026-12-20), so at 1 GHz it held about as much per um2 of cell as the kit's decap with its 1 um fingers.

The generator therefore chooses, for each width, the number of fingers of each device. A single finger would be 1.25 um shorter than the cell. A device of k fingers has a contact column (0.38 um) between each two, and its fingers share the rest equally on the 5 nm grid. Of every pair of counts whose gates keep at least 90% of their capacitance at 1 GHz at the typical corner, the generator takes the one with the most gate area, and of equal areas the one with the fewest fingers. Gate area stands in for capacitance, because both devices hold close to 12.5 fF per um2 of gate. The share of a finger l long is taken as 1 / (1 + (l / h)^4), with h the length at which a finger would keep half. h is 5.084 um for the n-channel device and 2.896 um for the p-channel one, the least of `checks/decap_freq.py --sweep` over fingers from 1.0 to 3.5 um in both forms, taken where a finger keeps between 50% and 99% (one device of each kind at the library's widths, typical corner, 2026-12-20). A test holds the generator's two lengths to the sweep's.

| sites | n-channel fingers | p-channel fingers | why the count changes here, by the model |
|---|---|---|---|
| 5 and 6 | 1 (1.15 and 1.63 um) | 1 | |
| 7 | 1 (2.11 um) | 2 (0.865 um) | with one p-channel finger of 2.11 um the cell would keep 84% |
| 10 | 2 (1.585 um) | 2 | with one n-channel finger of 3.55 um the cell would keep 88% |
| 12 | 2 (2.065 um) | 3 (1.25 um) | |
| 24 | 4 (2.28 um) | 5 (1.75 um) | |

The counts go on rising with the width up to 45 sites, where the cell has 7 and 10 fingers. The generator's tests draw every width from 5 to 45 and hold each cell's share of gate area at 1 GHz at the typical corner, by this model, to at least 90%.

## Frequency

`make decapfreq` (`checks/decap_freq.py`, in `make test`) measures each decap of the library and sg13g2_decap_8 at 1 MHz and 1 GHz at the typical corner, on the netlists that `signoff extract` writes. It writes two copies of each netlist into its own run folder. In the segmented copy every device is 8 devices in series along its length, each 1/8 as long, with as = ad = 1e-18 on the inner nodes. In the RF copy every device carries `rfmode=1`, which turns on the kit's non-quasi-static PSP model. Each device is driven on a supply of its own with AC 1 V, and C is -Im(I) / (2 pi f). The two forms read different capacitances at 1 MHz from the plain netlist (each segment loses the model's dlq from its charge length, and RF mode widens the charge by dwq), so only the share kept at 1 GHz is compared.

| cell | segmented, 1 MHz (fF) | 1 GHz (fF) | share | RF mode, 1 MHz (fF) | 1 GHz (fF) | share |
|---|---|---|---|---|---|---|
| av_decap_6 | 32.51 | 31.49 | 96.8% | 56.85 | 53.66 | 94.4% |
| av_decap_12 | 73.20 | 72.18 | 98.6% | 135.65 | 131.66 | 97.1% |
| av_decap_24 | 179.62 | 171.35 | 95.4% | 309.65 | 284.81 | 92.0% |
| sg13g2_decap_8 | 26.52 | 26.44 | 99.7% | 59.30 | 58.73 | 99.0% |

The bench fails when a decap of the library keeps less than 90% in either form and `signoff/pending` has no row `decapfreq:<cell>` for it, and when the two forms of one cell differ by more than 15 points.

The hand estimate treats each channel as an RC line reached from both ends, whose lumped resistance is R = R_sheet x (L / W) / 12, with R_sheet = 1 / (mu Cox (Vgs - Vt)). The bench reads R_sheet x L / W, the whole channel's resistance, from each device's drain current at 10 mV in a DC run, with its gate and bulk as in the cell, and C from the segmented run at 1 MHz. The corner is 1 / (2 pi R C), and the share at 1 GHz is that of the line, Re(tanh(t) / t) with t = sqrt(j w R_channel C) / 2, which is 1 / (1 + (f / corner)^2) to first order. The simulated corner is the one at which 1 / (1 + (f / corner)^2) gives the segmented share.

| cell | device | R_sheet (kohm) | channel (kohm) | C (fF) | corner by hand (GHz) | from the segmented share (GHz) | share by hand | segmented | RF mode |
|---|---|---|---|---|---|---|---|---|---|
| av_decap_6 | p-channel | 12.8 | 16.86 | 19.74 | 5.74 | 4.45 | 96.5% | 95.2% | 91.2% |
| av_decap_6 | n-channel | 3.04 | 8.25 | 11.64 | 19.88 | 12.27 | 99.7% | 99.3% | 99.0% |
| av_decap_12 | p-channel, each finger | 12.9 | 13.03 | 13.62 | 10.76 | 8.22 | 99.0% | 98.5% | 96.7% |
| av_decap_12 | n-channel, each finger | 3.00 | 10.33 | 14.98 | 12.34 | 8.27 | 99.2% | 98.6% | 97.4% |
| av_decap_24 | p-channel, each finger | 12.8 | 18.07 | 21.64 | 4.89 | 3.82 | 95.3% | 93.6% | 88.8% |
| av_decap_24 | n-channel, each finger | 2.99 | 11.35 | 16.63 | 10.11 | 6.98 | 98.8% | 98.0% | 96.3% |
| sg13g2_decap_8 | p-channel, each finger | 12.8 | 12.79 | 7.65 | 19.50 | 15.20 | 99.7% | 99.6% | 98.5% |

R_sheet for the p-channel device, 12.8 kohm, gives mu (Vgs - Vt) = 1 / (12.8 kohm x 17.5 fF/um2) = 0.0045 m2/Vs x V, or about 56 cm2/Vs at 0.8 V of overdrive. The hand estimate loses 0.6 to 0.7 times what the segmented runs lose at 1 GHz, so the simulated corners lie 1.3 to 1.6 times lower. The bench fails when the simulated loss of a cell is more than twice or less than half the hand estimate's. A factor of 2 in R or in C changes the hand loss about four times, so each fails it, and so does a hand estimate that gives each device the other's channel resistance, or a segmented copy that gives each segment the other device's model. The bench's tests plant each of these in a copy of the bench (`tests/test_decap_freq.py`).

The av_decap_24's p-channel fingers keep 88.8% alone in RF mode, and the cell keeps 92.0% with its n-channel fingers. The figures are those of `make decapfreq` on 8 cores, 2026-12-20, with the layouts of `make cells` of that day.

## Capacitance and leakage

The hand estimate of av_decap_12 takes the oxide capacitance per um2 as 3.9 e0 / toxo, with toxo from the kit's `sg13g2_moslv_parm.lib` (2.2404 nm for the n-channel and 1.9704 nm for the p-channel model). This gives 15.41 fF/um2 and 17.52 fF/um2. The gate overlap adds Cox x lov on both edges of every finger (lov is 29.4 nm and 25.3 nm).

| device | gate area (um2) | Cox (fF/um2) | oxide (fF) | overlap (fF) |
|---|---|---|---|---|
| MN0, 2 fingers | 2 x 0.60 x 2.065 = 2.478 | 15.41 | 38.2 | 4 x 0.60 x 0.0294 x 15.41 = 1.09 |
| MP0, 3 fingers | 3 x 1.24 x 1.25 = 4.650 | 17.52 | 81.5 | 6 x 1.24 x 0.0253 x 17.52 = 3.30 |
| total | 7.128 | | 119.7 | 4.39 |

The sum, 124.1 fF, is an upper bound, because the inversion charge lies below the oxide and the gate poly depletes. The same arithmetic for sg13g2_decap_8 (w = 0.84 and 2.0 um, l = 1 um, two fingers each) gives 50.5 fF against its 35.5 fF, a ratio of 0.70. Scaled by that ratio, av_decap_12 holds 124.1 x 0.70 = 86.9 fF. The decap_ac bench reads 88.8 fF at the typical corner.

The specification's figures come from signoff's decap_ac bench, on the extracted netlists at each corner (see the README's Benches section). av_decap_12 meets its capacitance, density and leakage rows. Its density over sg13g2_decap_8 at 1 MHz fell from 1.70 with single fingers to 1.45, below the stretch goal of 1.5, and its leakage per fF rose from 0.95 to 1.03 times the kit's, past the stretch goal of 1.0, because a larger share of its gate area is now the leakier n-channel device. At 1 GHz the same cell holds about 1.4 times the kit decap's capacitance per um2 (0.986 x 88.8 fF against 0.997 x 35.7 fF, over 21.77 and 12.70 um2), where the single-finger cell held about 1.0 times.

## Other widths

`avrow cell decap --sites N` draws av_decap_N for N from 5 to 45, with its CDL. With `--corner C` its datasheet gives its capacitance at 1 MHz, density and leakage at that corner, measured on its extracted netlist as the decap_ac bench measures them. The hand estimate above, taken on the drawn gates of av_decap_17 (2 n-channel fingers of 0.60 by 3.265 um, 4 p-channel fingers of 1.24 by 1.44 um), gives 191.0 fF before and 134.2 fF after the scaling by sg13g2_decap_8, and its datasheet at the typical corner read 138.0 fF (`tests/test_cell_figures.py`, 2026-12-20). Below 5 sites the cell holds less capacitance per um2 than sg13g2_decap_8, and a gap wider than 45 sites takes two cells. A count outside the range stops the tool with an error that names the range, and nothing is written.

## Verification

signoff judges the three cells with the rest of the library (`signoff run signoff/avrow.toml`): drc, abutment, lvs, pex, lef, original, logic, liberty, goals and the decap rows of the specification. The DDS block places all three, widest first, in the free sites that detailed routing leaves (`flow/fill_decaps.tcl` of the flow include).
