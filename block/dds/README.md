# DDS front end

The block is the CMOS front end of a ROM-less direct digital synthesizer, after "Sinusoidal and Gaussian phase/amplitude converter for an ultra-fast low-power direct digital synthesizer" (Borr, Juyon and Tournier, 17th Journées Nationales Microondes, 2011, section 2, translated from the French). A 9-bit phase accumulator is split into a 1-bit segment for the MSB and two 4-bit segments, each of which registers its carry. The frequency control word is skewed in and the phase is deskewed out, so all nine phase bits belong to the same sample. The MSB then controls an inverter that folds the ramp into an 8-bit triangle (`triangle = phase[8] ? ~phase[7:0] : phase[7:0]`), as in the complementer of "A 6-GHz Low-Power BiCMOS SiGe:C 0.25 um Direct Digital Synthesizer" (Thuries et al., IEEE Microwave and Wireless Components Letters, 2008, section II.A). The block proves the avrow cells in a placed and routed design.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | input | 1 | clock |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released synchronously |
| fcw | input | 9 | frequency control word, every value from 0 to 511 |
| triangle | output | 8 | triangle sample to the DAC |
| msb | output | 1 | phase MSB of the same sample as triangle, for the shaper's polarity |

msb must be registered in the same stage as triangle. Taking it from the accumulator before that register would make it lead triangle by one clock, and the shaper would invert every sample around each half cycle.

The output is named triangle and not tri, because tri is a keyword of Verilog. An escaped `\tri ` passes Verilator and Yosys, but OpenROAD writes the netlist with a bare `tri`, which Yosys then cannot read (review row DR17).

## Timing

A value of fcw sampled at a rising edge of clk is first included in the sample that triangle and msb show after the fourth rising edge that follows, a latency of four clocks. After rst_n rises, the third rising edge of clk is the first to sample fcw. Every value of fcw from 0 to 511 is legal, and a change takes effect at that latency with no other transient.

## Registers

The stage is the number of clocks after fcw is sampled. Every register is cleared by the synchronised reset.

| register | bits | stage | contents |
|---|---|---|---|
| fcw_in | 9 | 0 | fcw |
| acc_low, carry_low | 4 + 1 | 1 | phase[3:0] and its carry |
| fcw_skew | 5 | 1 | fcw[8:4] |
| acc_mid, carry_mid | 4 + 1 | 2 | phase[7:4] and its carry |
| fcw_msb_skew | 1 | 2 | fcw[8] |
| low_deskew_1 | 4 | 2 | phase[3:0] |
| acc_msb | 1 | 3 | phase[8] |
| low_deskew_2, mid_deskew | 4 + 4 | 3 | phase[3:0] and phase[7:4] |
| triangle, msb | 8 + 1 | 4 | the folded sample and phase[8] |
| reset_sync.stage, reset_sync.rst_sync_n | 1 + 1 | | reset synchroniser |

rst_n clears both synchroniser stages at once, and with them every other register. The first stage takes a constant 1, which synthesis maps to av_tiehi.

## Verification

The model (`model/dds_model.py`) works from the rule above and not from the registers: the phase is the sum of every sampled fcw since the last reset, modulo 512, and triangle and msb show the folded phase at the latency above. It writes the testbench's vectors into `tb/vectors/`, one line per rising edge with rst_n and fcw before the edge and triangle and msb after it:

```
python3 block/dds/model/dds_model.py --write block/dds/tb/vectors
python3 block/dds/model/dds_model.py --check block/dds/tb/vectors
```

The testbench (`tb/dds_tb.sv`, Verilator) reads the run named by `+vectors=NAME`, and compares triangle and msb with the vectors after every rising edge. While rst_n is low it also requires both outputs at 0 before the next edge. Each run holds fcw at the complement of its first value during reset.

| run | fcw after reset |
|---|---|
| fcw_1, fcw_3, fcw_255, fcw_257, fcw_511 | the one value for 522 clocks, a full period and the wrap from 511 to 0 |
| workload | 1, then 257, then 1, 300 clocks each, so that fcw[8] changes while running |
| reset | 5, then a reset one clock long, 130, a reset three clocks long, 0 and 200 |

`signoff run signoff/dds.toml` builds the testbench as above and runs it on the RTL (bench), on the synthesised netlist and on the netlist written from the routed database, each from three random starts and from all ones (gatesim), with coverage, and with mutants of the RTL. Two planted faults, patches under `tests/faults`, must each fail a run: `dds_msb_early` takes msb from the phase before the output register, and `dds_fcw_bit8_cut` drops fcw[8] at the skew register, which the runs at fcw 1, 3 and 255 alone would not notice.

| item | result |
|---|---|
| bench | 7 of 7 runs pass, 137 to 903 clocks |
| coverage | 100% of 34 lines and of 6 branches |
| mutants | 30 of 30 caught, 5 others proved equivalent; 20 of 20 in control logic, 2 others proved equivalent |
| gatesim | 14 of 14 runs pass, 7 on each netlist |
| faults | both caught |

The results are from `signoff run signoff/dds.toml` at commit 6b5e485 (2026-12-20), the same as at commit 8a45422 before the block was routed, when the final netlist was written from synthesis's database. The mutants proved equivalent are lost resets of registers that only take values from registers that are reset (fcw_skew, fcw_msb_skew, carry_low, carry_mid, low_deskew_1, low_deskew_2, mid_deskew). signoff's gatesim runs every vector file on the netlist written from the routed database, so the project keeps no routed-netlist simulation of its own (review row DR22).

## Synthesis

`make block-synth` runs the synthesis step of the OpenROAD flow scripts with `flow/config.mk` and `flow/dds.sdc` into `build/dds/`, and copies the netlist to `build/dds/synth.v` and the database to `build/dds/synth.odb`. avrow's LEF and Liberty are added to the kit's, av_tiehi and av_tielo are the tie cells, and av_spare_x2n2, av_tap, av_antenna_2 and the decaps are kept out of mapping by the `dont_use` of their Liberty, so the configuration lists no `DONT_USE_CELLS` of its own. Without that list the block of `make block` (2026-12-20) held the same count of every master as before. The platform's `config.mk` is read after the design's and sets the kit's tie cells, so the design's assignment uses `override`. `make tiehigh` (in `make test`) fails unless synth.v holds an av_tiehi.

The SDC gives clk a period of 2.5 ns with 0.1 ns of uncertainty and derates of 5% early and late on cells and nets. fcw has an input delay of 0.125 to 0.625 ns behind an sg13g2_buf_4, and triangle and msb an output delay of 0 to 0.625 ns into 10 fF. These budgets count from the mean clock arrival at the registers, which the flow knows once the clock tree is built, so the SDC is read again after the tree (`flow/post_cts.tcl`) before timing repair. rst_n has the same input budget, a maximum delay of one period from the pin, and no hold check.

| cell | count |
|---|---|
| sg13g2_dfrbpq_1 | 49 |
| sg13g2_xnor2_1 | 14 |
| sg13g2_xor2_1 | 11 |
| sg13g2_nand2_1 | 8 |
| sg13g2_o21ai_1 | 5 |
| sg13g2_a21oi_1 | 3 |
| sg13g2_nor2_1 | 3 |
| sg13g2_a21o_1, sg13g2_a21oi_2, sg13g2_a22oi_1, sg13g2_or2_1 | 1 each |
| av_tiehi | 1 |
| sg13g2_buf_1 | 1 |
| total | 99, or 97 with ties and buffers aside |

The counts are from `checks/cell_count.py build/dds/synth.v` after `make block-synth` at commit 6f42789 (2026-12-20). The specification plans 200 cells and allows 300.

## Placement and routing

`make block` runs synthesis and then the rest of the OpenROAD flow scripts to the routed, filled and streamed block, and copies `6_final.odb`, `6_final.gds` and `6_final.v` to `build/dds/`. Every stage is cleared first, because the flow would otherwise keep older results after a change to the configuration. The die is 141.12 by 138.6 um. The core starts at (20.16, 22.68) um, which is 42 sites in x and six rows in y, and holds 25 rows of 210 sites. Routing uses Metal2 to Metal5.

The block uses its own track file, `flow/make_tracks.tcl`. Metal1 has horizontal tracks at y = j * 0.42 um and Metal2 vertical tracks at x = k * 0.48 um, the technology LEF's pitches, which are also the grid of the pins of the kit's cells and of avrow's. The platform's track file gives Metal1 a pitch of 0.48 um and Metal2 one of 0.42 um, swapped against the cells' pins (see the planted fault `dds_platform_tracks` below). From Metal3 up the tracks are the platform's. With the core's origin on both grids, every site sees the same tracks.

The netlist places only av_tiehi, so the flow inserts the other avrow cells.

| cell | placed by | where | nets |
|---|---|---|---|
| av_tap | `flow/tapcell.tcl`, OpenROAD's tapcell with a distance of 20 um | every row, in a checkerboard | VDD, VSS |
| av_spare_x2n2 | `flow/insert_spares.tcl`, after the taps, fixed | four, one at each quarter point of the core | A, B, C and D on spare_N_lo, the spare's own L_LO; X and Y without a net |
| av_tielo | `flow/insert_spares.tcl`, beside each spare, fixed | four | L_LO without a net, a reserve for a metal-only change |
| av_tiehi | synthesis (hilomap) | one | L_HI to D of reset_sync's first stage |
| av_antenna_2 | `flow/insert_antennas.tcl`, after the clock tree's detailed placement and before global routing, fixed | one for each input port, on the free sites nearest the port's first sink (the input buffer, or for clk the root buffer of its tree) | A on the port's net |
| av_decap_24, av_decap_12, av_decap_6 | `flow/insert_decaps.tcl`, after the antennas | every gap between placed cells, with four free sites left at each end, filled widest first | VDD, VSS |

The tap distance is the reach of the kit's latch-up rules LU.a and LU.b (20 um). The kit's cells carry their own ties, so the block meets those rules without av_tap. The netlist has no constant 0, so hilomap places no av_tielo. The four free sites beside each decap row leave room for the resizing and buffering that follow global routing. After routing the flow fills the rest of each row with sg13g2_fill_1 and sg13g2_fill_2 only, because decaps placed after routing can break rule M1.b against the wires. Both scripts before global routing are sourced by `flow/pre_global_route.tcl`, the antennas first, so that the decaps fill what is left. Ten antennas sit on the site next to their input buffer and the clock's 6.24 um from its root buffer, the nearest free sites to it. An input port whose net reaches no instance, or that has no net, gets no antenna, and the hook names it in the log (`insert_antennas: input uio_in[6] reaches no instance, no antenna`) and goes on, so a design that leaves inputs unused still reaches global routing (review row DR30). `tests/test_insert_antennas.py` runs the hook in OpenROAD on two small placed designs of the kit's cells, one with three used and three unused inputs and one with none used, and holds the count of diodes, the net on each diode's A pin, the log lines and a clean `check_placement` (2026-12-20). The DDS block uses every input, so its count is unchanged.

`make block` removes the flow's KLayout technology file before the later stages, because the flow writes it only when it is missing, and it lists the LEF that the streaming step reads. A file left from a run with fewer masters streamed every flipped avrow instance one row low (review row DR26).

| cell | instances |
|---|---|
| av_tap | 67 |
| av_decap_24 | 58 |
| av_decap_6 | 43 |
| av_decap_12 | 30 |
| av_antenna_2 | 11 |
| av_spare_x2n2 | 4 |
| av_tielo | 4 |
| av_tiehi | 1 |

The counts are from `make access` after `make block` on the tree of commit 3d15fdc (2026-12-20), which fails when a drawn avrow cell has no instance or an input of an avrow cell has no net. Detailed routing ended with zero violations. Its checker skips the enclosure rules of Via1 and above (DRT-0349), and signoff's DRC of the block covers them.

## Pin access

`make access` (`checks/block_access.py`) counts the access points of every signal pin in the routed block. It works on a copy of `build/dds/6_final.odb`, where every signal pin without a net (the spare's X and Y and the reserve ties' L_LO) gets a temporary net, because OpenROAD makes no access points for a pin without one. It then runs OpenROAD's `pin_access` and counts, for each pin of each instance, the points whose low and high coordinates both lie on a track (Metal1 in y, Metal2 in x). OpenROAD falls back to points off the tracks where it finds too few on them, so only the points on both count. It also holds each point's coordinates to OpenROAD's own access types and fails where they disagree. Every signal pin of an avrow cell needs two or more such points. A pin with fewer fails the check unless `signoff/pending` lists it as `access:<master>/<pin>` with its reason, and a listed pin that has two or more fails it too. The report, `access.txt`, is a copy of the one that `make access` writes to `build/access/access.txt`. Two planted faults, each a patch under `tests/faults` that signoff's faults check applies to a copy of the project before `make block`, must make it fail. `dds_platform_tracks` gives Metal1 and Metal2 the platform's pitches, after which the block still routes with no violation while most avrow pins keep no on-grid point, and `dds_spare_input_open` leaves each spare's D without a net.

| avrow cell | pin | instances | on-grid points, least | median |
|---|---|---|---|---|
| av_antenna_2 | A | 11 | 2 | 2 |
| av_spare_x2n2 | A | 4 | 2 | 2 |
| av_spare_x2n2 | B | 4 | 7 | 7 |
| av_spare_x2n2 | C | 4 | 2 | 2 |
| av_spare_x2n2 | D | 4 | 2 | 2 |
| av_spare_x2n2 | X | 4 | 5 | 5 |
| av_spare_x2n2 | Y | 4 | 5 | 5 |
| av_spare_x2n2 | L_LO | 4 | 2 | 2 |
| av_tiehi | L_HI | 1 | 2 | 2 |
| av_tielo | L_LO | 4 | 2 | 2 |

The kit's cells in the same block have one on-grid point on most inputs, and every instance of a master has the same counts.

| kit cell | instances | pins with fewer than two on-grid points |
|---|---|---|
| sg13g2_dfrbpq_1 | 49 | CLK (1), RESET_B (1) |
| sg13g2_buf_1 | 27 | A (1) |
| sg13g2_xnor2_1 | 14 | A (1) |
| sg13g2_xor2_1 | 11 | A (1) |
| sg13g2_buf_4 | 9 | A (1) |
| sg13g2_nand2_1 | 8 | A (1), B (1) |
| sg13g2_inv_1 | 7 | A (1) |
| sg13g2_o21ai_1 | 5 | A1 (1), A2 (1), B1 (1) |
| sg13g2_a21oi_1 | 3 | A1 (1), A2 (1), B1 (1) |
| sg13g2_nor2_1 | 3 | A (1), B (1) |
| sg13g2_a21o_1 | 1 | A1 (1), A2 (0), B1 (1) |
| sg13g2_a21oi_2 | 1 | A1 (1) |
| sg13g2_a22oi_1 | 1 | A1 (1), A2 (1), B1 (1), B2 (1), Y (1) |
| sg13g2_or2_1 | 1 | A (1), B (1) |

The figures are from `make access` on the block of `make block` on the tree of commit 3d15fdc (2026-12-20), and the kit's rows are the same as at commit 6b5e485. av_tielo's two points on L_LO agree with a count by hand from its LEF, where the Metal2 track at x = 0.96 um crosses the Metal1 tracks at y = 0.84 and 1.26 um inside the pin, and a test compares the two. On X of av_spare_x2n2 OpenROAD takes five points, one more than the cell's own access report. The fifth is at y = 0.84 um in the cell, where X's Metal1 is a column 0.16 um wide that the cell does not offer as a landing. OpenROAD's pin access skips the Via1 enclosure rules (DRT-0349), so a via placed there would be left to the DRC of the block.

## LVS in the kit's deck

`make blocklvs` (`checks/block_lvs.py`) runs the kit's KLayout LVS deck on the routed block, because signoff's LVS reads the tap devices as wires (review row DR19). OpenROAD's `write_cdl -include_fillers` writes the block's netlist, which is placed after the kit's CDL and avrow's in the schematic. The block's ports are labelled in a copy of `6_final.gds` from the database's pin shapes, and the deck runs in deep mode with no option that would pass over a port or device mismatch. The check passes only on the deck's match line with every circuit matched in its report. On the block of `make block` on the tree of commit 3d15fdc (2026-12-20) the deck matched 291 instances and 2,443 devices in 12 s, the 11 `dantenna` of the antenna cells among them, and on the block built with the earlier, labelled av_tap it failed. The planted fault `dds_tap_labels` puts the recognition texts back on av_tap and must make the check fail.

## Sign-off

`signoff run signoff/dds.toml` reads the synthesised netlist and the routed database and GDS. In `.ci/run` on a clean clone at commit 4bfdaa9 its last line read SIGNOFF PASS, with every check passed or not applicable, and the library's run passed its routed item for the five drawn cells. The DRC of the block in the kit's deck found no marker, and LVS compared avrow's cells at transistor level with their schematics. Every signal pin of avrow's LEF carries antenna data (review row DR20), so the antenna item judges the spare's inputs too, and it found no net that breaks a rule (`signoff run signoff/dds.toml --only antenna`, 2026-12-20).

| figure | value |
|---|---|
| core area | 9525.6 um2 |
| cell area, without taps, decaps and fill | 3510.9 um2 |
| signal wire length | 3142 um |
| setup slack at 2.5 ns, worst corner | 0.861 ns |
| hold slack, worst corner | 0.015 ns |
| power on the workload | 1.63 mW |
| timed endpoints, and those under an exception | 107 and 6 |

The figures are those of `signoff run signoff/dds.toml --record` on the tree of commit 3d15fdc (2026-12-20), which ended SIGNOFF PASS and wrote them to `runs/signoff.csv`. The cell area includes the 11 antenna cells (39.9 um2). With an antenna on every input net, the run counts one more timed endpoint and two more under the SDC's exceptions than the block without them (commit 6b5e485). Which pins they are was not looked up. The clock target from the project's own timing run is not built yet and stands in `signoff/pending` under `plan:dds`.
