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

The SDC gives clk a period of 1.74 ns, the block's clock target (see Clock target), with 0.1 ns of uncertainty and derates of 5% early and late on cells and nets. fcw and rst_n have an input delay of 5% to 25% of the period (0.087 to 0.435 ns) behind an sg13g2_buf_4, and triangle and msb an output delay of 0 to 25% (0 to 0.435 ns) into 10 fF. The budgets are written as shares of the period, as the specification states them, so they follow the period when the target moves. They count from the mean clock arrival at the registers, which the flow knows once the clock tree is built, so the SDC is read again after the tree (`flow/post_cts.tcl`) before timing repair. rst_n also has a maximum delay of one period from the pin, and no hold check.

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

The counts are from `checks/cell_count.py build/dds/synth.v` after `make block-synth` at commit 6f42789 (2026-12-20), and were the same after `make block` at the period of 1.74 ns (2026-12-21). The specification plans 200 cells and allows 300.

## Placement and routing

`make block` runs synthesis and then the rest of the OpenROAD flow scripts to the routed, filled and streamed block, and copies `6_final.odb`, `6_final.gds`, `6_final.v` and the flow's extracted parasitics, `6_final.spef`, to `build/dds/`. Every stage is cleared first, because the flow would otherwise keep older results after a change to the configuration. The die is 141.12 by 138.6 um. The core starts at (20.16, 22.68) um, which is 42 sites in x and six rows in y, and holds 25 rows of 210 sites. Routing uses Metal2 to Metal5.

The flow repairs timing at the slow and the fast corner (`CORNERS = slow fast`), each with the kit's Liberty and avrow's, and keeps a hold margin of 50 ps (`HOLD_SLACK_MARGIN`). With the flow's default of one corner, the fast corner's hold slack was whatever the typical repair left, 15 ps at 2.5 ns. The margin is twice the 25 ps by which the flow's last slack differed from signoff's on a small block. At 1.74 ns the hold repair placed 24 sg13g2_dlygate4sd3_1.

The block takes avrow's views, tie cells, track file and insertion hooks through one include, the repository's `flow/avrow.mk`, on the last line of the block's `flow/config.mk`. The include's track file, `make_tracks.tcl` beside it, gives Metal1 horizontal tracks at y = j * 0.42 um and Metal2 vertical tracks at x = k * 0.48 um from the lowest row's origin, the technology LEF's pitches, which are also the grid of the pins of the kit's cells and of avrow's. The platform's track file gives Metal1 a pitch of 0.48 um and Metal2 one of 0.42 um, swapped against the cells' pins (see the planted fault `dds_platform_tracks` below). From Metal3 up the tracks are the platform's. Every row starts on both grids, so every site sees the same tracks.

The netlist places only av_tiehi, so the include's hooks, beside it in the repository's `flow/`, insert the other avrow cells with the include's default settings.

| cell | placed by | where | nets |
|---|---|---|---|
| av_tap | `tapcell.tcl`, OpenROAD's tapcell with a distance of 20 um | every row, in a checkerboard | VDD, VSS |
| av_spare_x2n2 | `insert_spares.tcl`, after the taps, fixed | four, one at each quarter point of the core | A, B, C and D on spare_N_lo, the spare's own L_LO; X and Y without a net |
| av_tielo | `insert_spares.tcl`, beside each spare, fixed | four | L_LO without a net, a reserve for a metal-only change |
| av_tiehi | synthesis (hilomap) | one | L_HI to D of reset_sync's first stage |
| av_antenna_2 | `insert_antennas.tcl`, after the clock tree's detailed placement and before global routing, fixed | one for each input port, on the free sites nearest the port's first sink (the input buffer, or for clk the root buffer of its tree) | A on the port's net |
| av_decap_24, av_decap_12, av_decap_6, and the kit's sg13g2_decap_4 | `fill_decaps.tcl`, after detailed routing | the free sites of every row, widest first from the left of each gap, where the decap's own Metal1 grown by M1.b meets no routed Metal1 or Via1 landing of another net (see Decaps after routing) | VDD, VSS |

The tap distance is the reach of the kit's latch-up rules LU.a and LU.b (20 um). The kit's cells carry their own ties, so the block meets those rules without av_tap. The netlist has no constant 0, so hilomap places no av_tielo. The antennas are the one insertion before global routing (`pre_global_route.tcl`). After detailed routing the decaps fill the free sites, and the flow's filler placement fills the rest of each row with sg13g2_fill_1 and sg13g2_fill_2 only, because it would put decaps with no check against the wires. Ten antennas sit on the site next to their input buffer and the clock's 6.24 um from its root buffer, the nearest free sites to it. An input port whose net reaches no instance, or that has no net, gets no antenna, and the hook names it in the log (`insert_antennas: input uio_in[6] reaches no instance, no antenna`) and goes on, so a design that leaves inputs unused still reaches global routing (review row DR30). `tests/test_insert_antennas.py` runs the hook in OpenROAD on two small placed designs of the kit's cells, one with three used and three unused inputs and one with none used, and holds the count of diodes, the net on each diode's A pin, the log lines and a clean `check_placement` (2026-12-20). The DDS block uses every input, so its count is unchanged.

`make block` removes the flow's KLayout technology file before the later stages, because the flow writes it only when it is missing, and it lists the LEF that the streaming step reads. A file left from a run with fewer masters streamed every flipped avrow instance one row low (review row DR26).

| cell | instances |
|---|---|
| av_decap_24 | 70 |
| av_tap | 67 |
| av_decap_12 | 48 |
| av_decap_6 | 48 |
| av_antenna_2 | 11 |
| av_spare_x2n2 | 4 |
| av_tielo | 4 |
| av_tiehi | 1 |

The fill after routing also placed 41 of the kit's sg13g2_decap_4. The counts are from `make access`, which fails when a drawn avrow cell has no instance or an input of an avrow cell has no net, after `make block` at 1.74 ns on the tree of commit 5e0c18e (2026-12-21). The rows other than the decaps' were the same at commit 29744db. Detailed routing ended with zero violations. Its checker skips the enclosure rules of Via1 and above (DRT-0349), and signoff's DRC of the block covers them.

## Decaps after routing

The include's `fill_decaps.tcl` runs as the flow's `POST_DETAIL_ROUTE_TCL`, after detailed routing and before the flow's filler placement. It goes along each row from the left of every gap between placed instances and at each site tries the masters of `AVROW_DECAP_MASTERS`, widest first: av_decap_24, av_decap_12, av_decap_6 and the kit's sg13g2_decap_4, which is the last because avrow draws no decap narrower than 5 sites (review row DR31). A master goes in where it fits the gap and where each of its own Metal1 shapes, read from its LEF in the row's orientation and grown on every side by the Metal1 spacing of the technology LEF (0.18 um, rule M1.b), overlaps no routed Metal1 of another net: wire segments, the Metal1 landings of vias, and special wires with their vias. Otherwise the next narrower master is tried, and where none fits the fill moves on by one site. Checking the decap's shapes and not its outline keeps the places where a wire or landing crosses the cell clear of its tabs (DR33). The net of each power pin is the one that the block's global connections give it, found on a probe instance before the fill and held again after it. The hook stops the flow, naming the setting, when the list of masters is missing or empty, names a master that no LEF holds, or a pin joins no net.

`tests/test_fill_decaps.py` runs the hook in OpenROAD on a stand-in routed block (`tests/cases/fill_decaps/run.tcl`), each case in a row of each orientation, with gaps of 6, 6 and 11 sites between walls of kit cells. A Metal1 wire across the first gap leaves it empty of every master, avrow's and the kit's, while the gap beside it is filled. A lone Via1 landing, with a Metal2 stub and no Metal1 wire, 0.1 um from av_decap_6's VDD tab refuses it, and one in the middle of the next gap, inside the decap's outline and clear of its tabs, does not. Landings 0.17 and 0.19 um from the tab, just inside and just past M1.b, are refused and placed (DR34). The 11-site gap takes av_decap_6 and sg13g2_decap_4, with the masters given in any order, and sg13g2_decap_8 and sg13g2_decap_4 for the twin's list.

The rule checks M1.b alone. The wide-metal spacing of the Metal1 spacing table (0.22 um for a shape at least 0.3 um wide along a parallel run of 1 um or more) is left to the kit's DRC deck, which signoff runs on the routed block. The tabs of avrow's decaps lie at least 0.14 um inside the cell's sides. The Metal2 tracks fall on the site edges, and a Via1 landing on the first track inside a neighbour, 0.48 um from its side, keeps 0.335 um from that side, so only a landing on the track of the shared side, one off the Metal2 tracks, or a Metal1 wire leaving a cell can come within M1.b of a tab. In the DDS block, its twin and the flow's gcd design the rule refused no place (the hook's log line, `0 tries refused by other nets' Metal1`, in `make block`, `make twin` and `make gcd` on the tree of commit 5e0c18e, 2026-12-21), so the tabs were not moved or shrunk: no change of them could have added a decap to these blocks.

The fill before global routing, with four free sites kept at each end of every gap for the repairs after it, is gone, because it did not pay. On the block of `make block` at commit 96ed5fc it had placed 117 decaps (14.307 pF). The hook of commit 5e0c18e, sourced in OpenROAD on that block's routed database (2026-12-21), added 185 more in the margins, 6 av_decap_12, 77 av_decap_6 and 102 sg13g2_decap_4, which is 5.26 pF at the bench's figure for each and 19.56 pF in all. Built with the hook alone, the same block holds 207 decaps and 21.053 pF, routes with no violation, and passes the kit's DRC deck in signoff's drc item and in `checks/block_drc.py` on its GDS (`make block` and the check on the tree of commit 5e0c18e, 2026-12-21).

`checks/block_decaps.py` gives a routed block's decap capacitance: the count of each decap master in the database, its capacitance and leakage from the library's decap bench at 1 MHz and typ_1p20V_25C on the netlist that `signoff extract` writes from its layout, each master in a run of its own, and the totals.

```
signoff extract signoff/avrow.toml av_decap_24 av_decap_12 av_decap_6 sg13g2_decap_8 sg13g2_decap_4 --to build/decaps/netlists --out build/decaps/extract
python3 checks/block_decaps.py --odb build/dds/6_final.odb --netlists build/decaps/netlists --run-dir build/decaps/run
```

It fails on a decap master without a netlist, a database that openroad cannot read, a block with no instance or no decap, and a line of its session that it cannot read. `tests/test_block_decaps.py` holds its total on a database of three av_decap_6 and two sg13g2_decap_4 within 3% of a sum by hand, gate area (w times l of both devices of each extracted netlist) at 12.5 fF per um2 of gate, 147.97 fF, and its leakage of sg13g2_decap_4 within 3% of the kit's own Liberty at the same corner (395.59 pW over 1.2 V, 0.330 nA). `make twintable` takes its bench for both blocks.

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
| sg13g2_dfrbpq_1 | 48 | CLK (1), RESET_B (1) |
| sg13g2_dfrbpq_2 | 1 | CLK (1), D (1), RESET_B (1) |
| sg13g2_dlygate4sd3_1 | 24 | A (1) |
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

The figures are from `make access` on the block of `make block` at 1.74 ns on the tree of commit 29744db (2026-12-21). The avrow rows are the same as at 2.5 ns (commit 3d15fdc), and the flip-flop with twice the drive and the hold buffers came in with the repair at two corners. av_tielo's two points on L_LO agree with a count by hand from its LEF, where the Metal2 track at x = 0.96 um crosses the Metal1 tracks at y = 0.84 and 1.26 um inside the pin, and a test compares the two. On X of av_spare_x2n2 OpenROAD takes five points, one more than the cell's own access report. The fifth is at y = 0.84 um in the cell, where X's Metal1 is a column 0.16 um wide that the cell does not offer as a landing. OpenROAD's pin access skips the Via1 enclosure rules (DRT-0349), so a via placed there would be left to the DRC of the block.

## LVS in the kit's deck

`make blocklvs` (`checks/block_lvs.py`) runs the kit's KLayout LVS deck on the routed block, because signoff's LVS reads the tap devices as wires (review row DR19). OpenROAD's `write_cdl -include_fillers` writes the block's netlist, which is placed after the kit's CDL and avrow's in the schematic. The block's ports are labelled in a copy of `6_final.gds` from the database's pin shapes, and the deck runs in deep mode with no option that would pass over a port or device mismatch. The check passes only on the deck's match line with every circuit matched in its report. On the block of `make block` on the tree of commit 5e0c18e (2026-12-21), with the decaps placed after routing, the deck matched 391 instances and 2,787 devices, the 11 `dantenna` of the antenna cells among them (301 and 2,607 with the fill before routing at commit 29744db, and 291 and 2,443 at 2.5 ns, commit 3d15fdc), and on the block built with the earlier, labelled av_tap it failed. The planted fault `dds_tap_labels` puts the recognition texts back on av_tap and must make the check fail.

## Sign-off

`signoff run signoff/dds.toml` reads the synthesised netlist and the routed database and GDS. The DRC of the block in the kit's deck finds no marker, and LVS compares avrow's cells at transistor level with their schematics. Every signal pin of avrow's LEF carries antenna data (review row DR20), so the antenna item judges the spare's inputs too, and it found no net that breaks a rule (`signoff run signoff/dds.toml --only antenna`, 2026-12-20).

| figure | value |
|---|---|
| core area | 9525.6 um2 |
| cell area, without taps, decaps and fill | 3904.6 um2 |
| signal wire length | 3116 um |
| clock period | 1.74 ns |
| setup slack, worst corner | 0.094 ns |
| hold slack, worst corner | 0.054 ns |
| power on the workload | 2.38 mW |
| timed endpoints, and those under an exception | 107 and 6 |

| corner | setup slack | hold slack |
|---|---|---|
| slow_1p08V_125C | 0.094 ns | 0.266 ns |
| typ_1p20V_25C | 0.616 ns | 0.131 ns |
| fast_1p32V_m40C | 0.814 ns | 0.054 ns |

The figures are those of `signoff run signoff/dds.toml --record` on the tree of commit 29744db (2026-12-21), which ended SIGNOFF PASS and wrote them to `runs/signoff.csv`. The cell area includes the 11 antenna cells (39.9 um2). It is 394 um2 larger than at 2.5 ns (3510.9 um2, commit 3d15fdc), and the 24 hold buffers account for 392 um2 of that. With an antenna on every input net, the run counts one more timed endpoint and two more under the SDC's exceptions than the block without them (commit 6b5e485). Which pins they are was not looked up.

## Clock target

`make sta` (`flow/clock_target.py`) loads the routed block into OpenSTA, in OpenROAD, with the flow's extracted parasitics (`6_final.spef`, written by OpenRCX with the platform's rules) at the slow corner, with the kit's and avrow's Liberty. It reads the SDC as signoff does, after the tree, with propagated clocks, the SDC's derates and uncertainty, and the parasitics read again after the SDC's loads. It prints the worst setup and hold slack over every endpoint of every path group, and checks that the worst it read is the timer's own. The shortest period that closes is the period minus the worst setup slack, and the target is that period plus a margin of at least 50 ps, rounded up to 10 ps. The margin covers signoff's own extraction at the kit's maximum RC, which differed from the flow's by about 25 ps on a small block (review row DR7).

The script fails on a missing database, parasitics, SDC or Liberty file, on a line of the timer's report that it cannot read, on a run with no timed endpoint, on a loaded net without parasitics, and on a negative setup or hold slack at the corner. Its tests (`tests/test_clock_target.py`) hold a pair of endpoints in both orders and take the worst, and a log without a slack line fails. The period minus the slack is exact for paths between registers. The port budgets are shares of the period, so a path from or to a port closes at a somewhat longer period than that, and the run at the target is what decides.

| period | block | own worst setup slack at slow_1p08V_125C | signoff setup slack, slow, typ, fast | signoff hold slack, slow, typ, fast | result |
|---|---|---|---|---|---|
| 2.5 ns | `make block` on commit df34fbb | 0.8101 ns, so 1.6899 ns closes and the target is 1.74 ns | not run | not run | |
| 1.74 ns | `make block` on commit 29744db | 0.0412 ns | 0.094, 0.616, 0.814 ns | 0.266, 0.131, 0.054 ns | SIGNOFF PASS |

The run at the target passed, so the target did not move. The project's own slack at 1.74 ns was 53 ps below signoff's at the slow corner, because the flow's parasitics give each stage of the path to acc_low[3] 5% to 10% more load than signoff's extraction does. That difference is on the safe side of the margin. `make sta` on the block at 1.74 ns prints a shortest period of 1.6988 ns. The repair at the tighter period did not shorten the critical path, so the block closes with 41 ps of its own margin left. `make twintable` fails when the project's own setup slack at the slow corner lies more than the 50 ps margin above signoff's.

## Kit-only twin

`make twin` runs the same RTL, SDC, floorplan, track file and flow settings into `build/dds-twin` with the kit's cells alone (`flow/twin.mk`, which includes `flow/config.mk` and replaces only what names avrow). The twin takes sg13g2_tiehi and sg13g2_tielo as its tie cells, and the include's `fill_decaps.tcl` fills it after detailed routing by the same rule with sg13g2_decap_8 and sg13g2_decap_4 in place of avrow's list, so that both blocks place decaps by one rule (review row DR32). It has no av_tap, av_spare_x2n2, reserve tie or av_antenna_2, and no avrow LEF, GDS or Liberty. `tests/test_twin.py` resolves both configurations through the flow's own make and holds that only those settings differ. The twin is not signed off, and neither the kit's DRC nor its LVS deck is run on it in CI.

`make twintable` (`flow/twin_table.py`) puts both blocks side by side from one run. The slacks are those of `flow/clock_target.py` at each corner. The power is that of the workload's bench run on each block's final netlist. Yosys models each cell from its Liberty function, Verilator runs the testbench at the SDC's period into a VCD, and OpenSTA reads the VCD with the extracted parasitics at the typical corner (`flow/block_power.py`). Each decap's capacitance and leakage are the library's decap bench at 1 MHz and the typical corner on the netlist that `signoff extract` writes from its layout, through `checks/block_decaps.py`, and the block's totals are those times the count of each master. The routing figures are those of detailed routing's log. The cell area leaves out taps, decaps and fill, as signoff's does.

| figure at a period of 1.74 ns | avrow block | kit-only twin |
|---|---|---|
| cell area without taps, decaps and fill (um2) | 3904.6 | 3755.8 |
| utilisation of the core (%) | 41.0 | 39.4 |
| worst setup slack at slow_1p08V_125C (ns) | 0.0412 | 0.0821 |
| worst setup slack at typ_1p20V_25C (ns) | 0.6059 | 0.6089 |
| worst setup slack at fast_1p32V_m40C (ns) | 0.8051 | 0.8067 |
| worst hold slack at slow_1p08V_125C (ns) | 0.2536 | 0.2463 |
| worst hold slack at typ_1p20V_25C (ns) | 0.1227 | 0.1170 |
| worst hold slack at fast_1p32V_m40C (ns) | 0.0491 | 0.0434 |
| power on the workload at typ_1p20V_25C (mW) | 2.402 | 2.402 |
| av_antenna_2 instances | 11 | 0 |
| av_spare_x2n2 instances | 4 | 0 |
| av_tap instances | 67 | 0 |
| av_tiehi instances | 1 | 0 |
| av_tielo instances | 4 | 0 |
| sg13g2_tiehi instances | 0 | 1 |
| av_decap_24 instances | 70 | 0 |
| av_decap_24 capacitance each (fF) | 203.6 | 203.6 |
| av_decap_12 instances | 48 | 0 |
| av_decap_12 capacitance each (fF) | 88.8 | 88.8 |
| av_decap_6 instances | 48 | 0 |
| av_decap_6 capacitance each (fF) | 37.5 | 37.5 |
| sg13g2_decap_8 instances | 0 | 408 |
| sg13g2_decap_8 capacitance each (fF) | 35.7 | 35.7 |
| sg13g2_decap_4 instances | 41 | 43 |
| sg13g2_decap_4 capacitance each (fF) | 18.0 | 18.0 |
| decap capacitance (pF) | 21.053 | 15.343 |
| decap leakage at typ_1p20V_25C (nA) | 387.6 | 281.1 |
| detailed-routing iterations | 3 | 3 |
| signal wire length (um) | 3116 | 2937 |
| vias | 842 | 818 |

The table is from `make twintable` after `make block`, `make twin` and `signoff run signoff/dds.toml` on the tree of commit 5e0c18e (2026-12-21). CI builds the twin and runs `make twintable`, which fails when a figure of the fresh table has moved from this one by more than 2% of itself, or a slack by more than 2% of the period, the rule of signoff's record. It also holds the avrow block's own figures to signoff's of the same build: the power within 10% (2.402 mW against signoff's 2.382 mW in this run), the cell area within 0.1% and the wire length within 1%. The twin's decap capacitance agrees within 1% with a sum by hand of its instances, 408 sg13g2_decap_8 of 2.84 um2 of gate and 43 sg13g2_decap_4 of 1.42 um2 at 12.5 fF per um2 of gate, 15.25 pF (`tests/test_twin_table.py`).

With both blocks filled after routing by one rule, the avrow block holds 21.053 pF of decap against the twin's 15.343 pF, 1.37 times as much, in 4,913 um2 of decaps against the twin's 5,494 um2. Before this change, with the fill before global routing and its margins, the two held 14.307 and 12.627 pF, 1.13 times (commit 29744db). The avrow block's decaps leak 387.6 nA at the typical corner and the twin's 281.1 nA, 18.4 and 18.3 nA per pF. Both blocks' slacks, wire lengths and via counts are those of commit 29744db to the last digit: timing does not see the decaps that the fill before routing had placed, and with the same cells elsewhere the router, which works from Metal2 up, gave the same wire length and via count. Its cell area is 149 um2 larger. Its 11 antennas, four spares and four reserve ties hold 178 um2, and the twin's repair used three larger buffers (sg13g2_buf_2 twice and sg13g2_buf_8) where the avrow block has two more sg13g2_buf_1. Its worst setup slack at the slow corner is 41 ps lower than the twin's, and its wires are 6% longer. Power on the workload is the same to 0.02%. The difference in placement that the antennas, spares and taps bring was not studied further.

`make twinfill` builds the twin once more with the platform's own fill (`flow/twin_platform_fill.mk`: no decap hook, and the platform's `FILL_CELLS` with sg13g2_decap_4 and sg13g2_decap_8, placed with no check against the wires) into `build/dds-twin-fill`, and runs the kit's DRC deck on its GDS. On the tree of commit 5e0c18e (2026-12-21) it placed 408 sg13g2_decap_8 and 43 sg13g2_decap_4, the count of the twin's own fill, 15.343 pF by `checks/block_decaps.py`, and the deck found no marker. In this block the rule against the wires refused no place, so the two fills agree. The rule matters where a block's wires come near the gaps: the plan's review reports a kit decap of the platform's fill that broke M1.b when the flow's own gcd design was run with avrow's cells (review row DR29), a run not repeated here.
