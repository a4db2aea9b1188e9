# av_decap_12

av_decap_12 is a decoupling capacitor of 12 sites (5.76 x 3.78 um, 21.77 um2) made of two thin-oxide MOS gates between the rails. It is drawn by `avrow cell decap --sites 12` and has the LEF class CORE SPACER, as the kit's decaps do. Its Liberty marks it `dont_touch`, `dont_use` and `is_decap_cell`, as the kit marks sg13g2_decap_8, so no flow maps to it, sizes it or lists it by hand. It is placed by the flow's insertion scripts.

| pin | direction | use |
|---|---|---|
| VDD | inout | power |
| VSS | inout | ground |

| device | model | gate | source, drain and bulk | w (um) | l (um) | gate area (um2) |
|---|---|---|---|---|---|---|
| MN0 | sg13_lv_nmos | VDD | VSS | 0.60 | 4.51 | 2.706 |
| MP0 | sg13_lv_pmos | VSS | VDD | 1.24 | 4.51 | 5.592 |

## Design

Both devices are in strong inversion with the full supply across the oxide, which gives the most capacitance per um2 that the thin oxide offers. Each gate is tied straight to the opposite rail, as in sg13g2_decap_8. Each device is a single finger as long as the cell allows, with one source/drain contact at each end of its diffusion and none in between.

The p-channel diffusion fills the whole height that the rules allow inside the NWell (y = 2.06 to 3.30 um). The n-channel diffusion could be 0.96 um high but is held to 0.60 um (y = 0.48 to 1.08 um). The n-channel gate leaks about six times as much per fF as the p-channel gate, and at 0.96 um the cell would leak about 5% more per fF than sg13g2_decap_8. At 0.60 um it leaks less per fF than the kit's decap at all three 1.2 V corners (see Capacitance).

The n-channel gate is joined by a poly strap above its diffusion and carried up the left side of the cell by a poly riser to a contact just under the VDD rail. The p-channel gate is carried down the right side in the same way to a contact just above the VSS rail. Metal1 is therefore only the rails and short tabs that join them to these two contacts and to the source/drain contacts. The VSS tabs end 0.76 um above the cell's bottom edge and the VDD tabs start 0.76 um below its top edge. Every Metal1 shape is part of the VDD or VSS pin in the LEF, so a router sees all of it. Metal1 tracks 3 to 6 are free across the whole cell, and tracks 2 and 7 are free except within 0.89 um of the cell's sides, where the tabs are.

Diffusion keeps 0.11 um and poly 0.09 um from the cell's sides, so the cell abuts itself and the kit's cells in either orientation.

## Other widths

`avrow cell decap --sites N` draws av_decap_N for N from 5 to 45. A gate of one finger is 1.25 um shorter than the cell. Where that would be longer than 10 um, the upper limit of the kit's lv MOS models, each device is split into two equal fingers with a shared source/drain column between them, which is the case from 24 sites up. Below 5 sites the cell holds less capacitance per um2 than sg13g2_decap_8, and above 45 sites a device would need a third finger. A count outside the range stops the tool with an error that names the range, and nothing is written.

| cell | fingers a device | l (um) | C, schematic probe (fF) | density over sg13g2_decap_8 |
|---|---|---|---|---|
| 4 sites (not drawn) | 1 | 0.67 | 15.8 | 0.78 |
| av_decap_5 | 1 | 1.15 | 26.7 | 1.05 |
| av_decap_6 | 1 | 1.63 | 37.6 | 1.24 |
| av_decap_12 | 1 | 4.51 | 102.9 | 1.69 |
| av_decap_24 | 2 | 4.945 | 225.0 | 1.85 |
| av_decap_45 | 2 | 9.985 | 453.7 | 1.99 |

These figures come from the schematic-level probe described below (typical corner, 2026-12-19), with the devices written at the lengths the generator draws.

## Capacitance

The hand estimate takes the oxide capacitance per um2 as 3.9 e0 / toxo, with toxo from the kit's `sg13g2_moslv_parm.lib` (2.2404 nm for the n-channel and 1.9704 nm for the p-channel model). This gives 15.41 fF/um2 and 17.52 fF/um2. The gate overlap adds Cox x lov on each of the two source/drain edges (lov is 29.4 nm and 25.3 nm).

| device | gate area (um2) | Cox (fF/um2) | oxide (fF) | overlap (fF) |
|---|---|---|---|---|
| MN0 | 0.60 x 4.51 = 2.706 | 15.41 | 41.7 | 2 x 0.60 x 0.0294 x 15.41 = 0.54 |
| MP0 | 1.24 x 4.51 = 5.592 | 17.52 | 98.0 | 2 x 1.24 x 0.0253 x 17.52 = 1.10 |
| total | 8.298 | | 139.7 | 1.64 |

The sum, 141.4 fF, is an upper bound, because the inversion charge lies below the oxide and the gate poly depletes. The same arithmetic for sg13g2_decap_8 (w = 0.84 and 2.0 um, l = 1 um, two fingers each) gives 50.5 fF against its 35.5 fF, a ratio of 0.70. Scaled by that ratio, av_decap_12 holds 141.4 x 0.70 = 99.3 fF, or 4.56 fF/um2. This is 1.63 times the 2.79 fF/um2 of sg13g2_decap_8, and 1.63 times the 61 fF (2.79 x 21.77) that equal density would give. The unit test in `decap.rs` checks the gate area against the kit decap's own 12.5 fF per um2 of gate (35.5 fF / 2.84 um2), so 61 fF needs 4.88 um2, and the cell has 8.30 um2.

A second estimate came from an ngspice AC probe at schematic level. It read this CDL and the kit's `sg13g2_stdcell.spice`, with the CDL's M devices turned into X instances because the kit's MOS models are subcircuits. Each cell was driven by its own 1.2 V source with AC 1 V. C is -Im(I) / (2 pi f) at 1 MHz and the leakage is the DC supply current. The run was `ngspice -b probe.cir` (ngspice-45, the kit's `.spiceinit` with `set num_threads=1`, `.lib cornerMOSlv.lib mos_tt`, `mos_ss` and `mos_ff`, 2026-12-19). The same deck was then run on the netlists that `signoff extract CONFIG av_decap_12 sg13g2_decap_8` wrote from the layouts, which include 2.4 fF of wiring for av_decap_12.

| netlist | corner | av_decap_12 (fF) | its leakage (nA) | sg13g2_decap_8 (fF) | its leakage (nA) | density ratio | leakage per fF ratio |
|---|---|---|---|---|---|---|---|
| schematic | tt, 1.2 V, 25 C | 102.9 | 1.81 | 35.5 | 0.669 | 1.69 | 0.93 |
| schematic | ss, 1.08 V, 125 C | 97.9 | 0.513 | 33.8 | 0.185 | 1.69 | 0.96 |
| schematic | ff, 1.32 V, -40 C | 106.9 | 6.03 | 36.9 | 2.26 | 1.69 | 0.92 |
| extracted | tt, 1.2 V, 25 C | 104.2 | 1.81 | 35.7 | 0.655 | 1.70 | 0.95 |
| extracted | ss, 1.08 V, 125 C | 99.3 | 0.512 | 34.1 | 0.181 | 1.70 | 0.97 |
| extracted | ff, 1.32 V, -40 C | 108.1 | 6.03 | 37.0 | 2.21 | 1.70 | 0.93 |

The ratios divide av_decap_12's figure by that of sg13g2_decap_8 (12.70 um2). These are not the figures of the specification's decap_ac bench, which is not built yet.

Note that the long channels give the capacitor a higher series resistance than the kit's 1 um channels. The same schematic-level probe with the kit's non-quasi-static models (`rfmode=1` on every device, same date) keeps 96% of the 1 MHz capacitance at 100 MHz, 79% at 316 MHz and 53% at 1 GHz, where sg13g2_decap_8 keeps 99%. Its lead over the kit's decap in capacitance per um2 therefore shrinks above 100 MHz and is about gone at 1 GHz.

## Verification

signoff was run on a configuration that lists av_decap_12 alone, with the layout and LEF from `build/cells` and the typical and slow 1.2 V corners, as `signoff run CONFIG --only drc,abutment,lvs,pex,lef,original -v` (signoff 1.6c, 2026-12-19).

| check | result |
|---|---|
| drc | pass, no violation |
| abutment | pass, no violation on 15 side-by-side junctions in 6 rows |
| lvs | pass, 2 devices and 2 ports match, port order as the LEF's pins |
| pex | pass, 2.433 fF and 0 resistors of wiring |
| lef | pass, size 5.76 by 3.78 um, 2 pins, 0 pieces of metal under no PIN or OBS |
| original | pass, differs from all 168 kit cells |

av_decap_5, av_decap_6, av_decap_24 and av_decap_45 were drawn into a separate folder and run the same way with drc, abutment, lef, lvs and original (against CDL written for the probe only, not committed). All passed, the abutment on 84 junctions in 13 rows.
