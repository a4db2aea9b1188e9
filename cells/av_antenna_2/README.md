# av_antenna_2

av_antenna_2 is an antenna diode of 2 sites (0.96 x 3.78 um, 3.6288 um2). It is a `dantenna` of the kit, n+ diffusion in the substrate with its cathode on A and its anode on the substrate (VSS). A router's antenna repair places it on a long net, and the DDS block places one beside the first sink of every input port. It is drawn by `avrow cell antenna` and has the LEF class CORE ANTENNACELL, as sg13g2_antennanp has. Its Liberty marks it `dont_touch` and `dont_use`, so no synthesis or repair maps to it by function.

| pin | direction | use |
|---|---|---|
| A | input | signal |
| VDD | inout | power |
| VSS | inout | ground |

| device | model | anode | cathode | w (um) | l (um) | area (um2) | perimeter (um) |
|---|---|---|---|---|---|---|---|
| D0 | dantenna | VSS | A | 0.75 | 1.08 | 0.81 | 3.66 |

## Design

The diffusion lies in the lower half of the row, from y = 0.36 to 1.44 um and 0.105 um in from each side. It keeps Act.b and pSD.d from the p+ tie strip below, NW.d from the NWell above and half of Act.b from each side, so the cell abuts itself and every kit cell in either orientation. The gate rules that the decap keeps (pSD.j and the poly endcap) do not apply to a diode, so the diode is 0.12 um taller than a decap's n-channel area could be. Recog.diode (99/31) covers the diffusion with 0.02 um to spare on every side, as the kit's PCell draws it. The kit's LVS deck takes n+ diffusion under that mark, outside pSD and NWell, as a `dantenna` (`dantenna_n` in its diode derivations), and signoff's Magic extraction does the same.

Six contacts, two columns of three on a 0.34 um pitch, join the diffusion to a Metal1 plate that is the whole of pin A (x = 0.18 to 0.78 um, y = 0.46 to 1.40 um). The plate keeps 0.22 um (M1.e) from the VSS rail. A has two access points, where the Metal2 track at x = 0.48 um crosses Metal1 tracks 2 and 3 (y = 0.84 and 1.26 um). The cell has no other Metal1 than the rails, so tracks 4 to 7 are free over its whole width.

The LEF gives A `ANTENNADIFFAREA 0.81 LAYER Metal1`, the drawn diffusion, and no gate area.

## Other sizes

`avrow cell antenna --w W --l L` draws a `dantenna` of W by L um (W along the row) in the fewest sites that hold it, as `av_antenna_<sites>_w<W>_l<L>` with `p` for the point (`--w 1.2 --l 0.8` gives av_antenna_4_w1p20_l0p80). The kit's range for both is 0.48 um to 1 mm. L can be at most 1.08 um, the height between the tie strip and the NWell. W can be at most 21.39 um, the most that 45 sites hold, the widest decap's width. A size outside these limits or off the 5 nm grid stops the tool with a message that names the limit, and nothing is written.

| W (um) | L (um) | sites | kit's DRC | kit's LVS |
|---|---|---|---|---|
| 0.48 | 0.48 | 2 | 0 errors | match |
| 0.75 | 1.08 | 2 (av_antenna_2) | 0 errors | match |
| 21.39 | 1.08 | 45 | 0 errors | match |

The three sizes, and three more between them, were run through the kit's KLayout DRC deck (`run_drc.py --run_mode=flat --no_density`) and LVS deck (`run_lvs.py --run_mode=flat`) on 2026-12-20.

## Liberty

| corner | A capacitance (fF) | leakage, A high (pW) | leakage, mean of A low and high (pW) |
|---|---|---|---|
| typ_1p20V_25C | 0.927 | 106.3 | 53.1 |
| slow_1p08V_125C | 1.142 | 734.8 | 367.4 |
| fast_1p32V_m40C | 0.867 | 16.9 | 8.5 |

The figures are those of `make lib` (2026-12-20) on the netlist that `signoff extract` writes, which holds the diode and 0.27 fF of wiring. A has no arc, so its capacitance is read by the characteriser's capacitance deck: A is held at eleven biases from 0 to the supply, the capacitance at each is read from an AC run at 1 MHz, and their mean by the trapezoid rule is the charge over the swing divided by the supply. A transient run over the same swing, as the arc decks read an input, depended on how ngspice stepped past the diode model. It read 0.93 fF at the typical corner and 0.07 fF at the slow one with a largest step of 100 ps, and 0.03 fF at the typical corner with 10 ps.

The hand figure at the typical corner is 0.90 fF. The kit's `darea` model (cj0 0.937 fF/um2, vj 0.696 V, m 0.304) over 0.81 um2 gives a charge of 0.638 fF x 1.2 V from 0 to 1.2 V, its `dperim` model 0.066 fF over 3.66 units of perimeter, and the extracted wiring 0.19 fF between A and the rails. The characteriser's test runs the cell's diode with 0.2 fF of wiring and holds the result within 5% of this hand figure.

The leakage with A high is the diode's reverse current, 88.6 pA at 1.2 V in the kit's `dantenna` model. The model gives the same current for the kit's own 0.78 x 0.78 um diode. The kit's Liberty gives sg13g2_antennanp 4.3 pW in either state, which is not what its own model gives.

## Verification

signoff judges av_antenna_2 with the other cells of the library (`signoff run signoff/avrow.toml`). A planted fault, `tests/faults/antenna_without_recog.patch`, draws the cell without its Recog.diode, and signoff's lvs must then fail on the cell, because neither extraction finds a device between A and VSS.

Both LVS tools compare the diode's area and not its shape, so a diode with w and l exchanged in the CDL matches as well.
