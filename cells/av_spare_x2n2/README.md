# av_spare_x2n2

av_spare_x2n2 holds three spare functions for metal-only changes: an XOR2 (A, B to X), a NAND2 (C, D to Y) and a tie-low (L_LO). It is 16 sites wide (7.68 x 3.78 um, 29.03 um2), the area of sg13g2_xor2_1, sg13g2_nand2_1 and sg13g2_tielo together. It is drawn by `avrow cell spare` from `cells/av_spare_x2n2.sym`.

| pin | direction | function |
|---|---|---|
| A, B | input | XOR inputs |
| C, D | input | NAND inputs |
| X | output | A xor B |
| Y | output | !(C & D) |
| L_LO | output | constant 0 |
| VDD, VSS | inout | power and ground |

The block ties A to D to the same instance's L_LO through ordinary routing, so the inputs are held until a metal-only change rewires them.

## Circuit

The XOR is a NOR2 into an AOI21, X = !(A & B | n1) with n1 = !(A | B), ten transistors in all. The NAND2 is the usual four. The tie-low is the two-transistor cell of av_tielo: a diode-connected p-channel device holds the gate of the n-channel pull-down near VDD, so no gate is tied straight to a rail. Every n-channel device is 0.64 um wide and every p-channel device 1.00 um, all at the kit's least length of 0.13 um. `av_spare_x2n2.cdl` lists them by name.

## Layout

The eight poly columns are, from left to right, the tie, the NAND2 (C, D), the AOI21 (n1, B, A) and the NOR2 (A, B). The AOI21's A gate and the NOR2's A gate are neighbours and are joined in poly between the rows, so A needs one contact. The tie and the NAND2 share one diffusion row on each side, and the AOI21 and NOR2 have rows of their own.

The outputs X and Y each run in Metal1 from the n-channel row to the p-channel row, one at the left end of the AOI21 and one between the NAND2's gates, and each offers its access points along that run. n1 reaches the AOI21's n1 gate from both rows of the NOR2, B runs between its two gates across the joined A gates, and the AOI21's X and q each close a loop along their own row. Contacts are kept to the rail side of each diffusion row (one contact row a terminal), so the router can cross the diffusion between the rows. The router draws every wire and picks every gate contact's height, and the signal pins' access points are in the table of the library's README.

## Width

The goal for this cell was 12 sites, and it is 16. The contacted poly pitch of the kit's rules (0.51 um, the 0.13 um gate, two Cnt.f and the contact) is wider than the 0.48 um site, and Metal1 beside a gate column closer than 0.34 um shuts out that gate's contact. The XOR's output X and the NAND's output Y each run from the n-channel row to the p-channel row, and no Metal1 net can cross them, so the order of the columns is fixed by which nets must reach which gates, and three breaks in the diffusion rows follow. Two searches moved the columns and end contacts left while the cell still routed at the width its diffusion needed, one in 0.03 um steps from each column and one in random steps of 0.01 to 0.10 um (scripts kept outside the repository, run on 2026-12-19). The closest brought the right edge of the last diffusion to 7.10 um, 5 nm past the 7.095 um that 15 sites allow, so the cell keeps the spacing it was drawn with. A narrower cell would need a poly strap under the n-channel row, as sg13g2_xor2_1 has, which the generator does not draw yet.

## Keeping the spare

A spare whose X and Y are open is dead logic to the flow. Yosys removes it in synthesis, and OpenROAD's `eliminate_dead_logic` removes it at the floorplan. The Liberty's `dont_use` keeps synthesis from choosing the cell but keeps no instance. The flow include places its spares after the floorplan, with `flow/insert_spares.tcl` as the flow's `POST_TAPCELL_TCL`, and no later step removes them. A spare written into the RTL needs two marks:

```
(* keep *) av_spare_x2n2 spare (.A(lo), .B(lo), .C(lo), .D(lo), .X(), .Y(), .L_LO(lo));
```

and, before `eliminate_dead_logic`, in a `PRE_FLOORPLAN_TCL` hook of the OpenROAD flow scripts:

```
set_dont_touch [get_cells -filter "ref_name == av_spare_x2n2"]
```

`tests/test_spare_keep.py` (`make unittest`, 2026-12-20) runs a one-spare design through the flow's synthesis and floorplan four ways. Without `(* keep *)` synthesis removes the spare. With it alone the spare reaches the floorplan and `eliminate_dead_logic` removes it. With both marks it stays, and with the DDS flow's insertion script four spares stand in the floorplan.

## Verification

signoff drc, abutment, lvs, pex, lef and original pass on this cell in `.ci/run` (2026-12-19). signoff's logic check agrees with the Verilog model on X and Y at the three 1.2 V corners. It cannot judge L_LO, a constant output of a cell with inputs, so `make tielevel` holds all 16 input states of the extracted netlist in ngspice instead, and L_LO stays within 25 nV of VSS at each corner (`make tielevel`, 2026-12-19). The delays against sg13g2_xor2_1 and sg13g2_nand2_1 are in the datasheet. `make sdfcheck` annotates the Verilog model with OpenSTA's SDF of the slow corner in Icarus and holds every edge of X and Y within 10% of its annotation (see the library's README, Characterisation).
