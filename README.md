# avrow

avrow is a library of row infrastructure cells for the IHP SG13G2 process: well taps, tie cells, decaps, an antenna diode and spare gates. Every cell sits on the kit's `CoreSite` (0.48 x 3.78 um), abuts `sg13g2_stdcell` cells in either orientation, and offers each signal pin at least two access points where a Metal2 track crosses a Metal1 track. The layouts are drawn by `avrow`, a Rust tool, from stick descriptions and generators on the kit's site and track grid.

## Set-up

```
make        # builds avrow, draws every built cell's GDS, LEF and access report into build/cells
            # and characterises the cells at all six corners into build/lib
make test   # cargo fmt --check, cargo clippy, cargo test, the Python unittest tests, the tap check,
            # the access check, the antenna check, the tie level, the spare's SDF check, the decaps
            # at 1 GHz, the DDS block's synthesis with its av_tiehi count, and the PCell library
            # in KLayout's batch mode
```

Both run from the repository root of a clean clone, with an empty HOME and nothing else set beyond what the machine gives: Rust through rustup, KLayout with its Python module for `python3`, the kit under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. When HOME holds no `.rustup`, the Makefile takes rustup's toolchains from the `.rustup` folder beside the cargo that PATH gives (rustup installs the two side by side); set `RUSTUP_HOME` to choose another. The first build fetches the crates that `Cargo.lock` names from crates.io into `build/cargo`, so it needs the registry once; later builds do not. The Python tests use only the standard library and the kit's `klayout` module. `.ci/run` runs the same two commands and then the sign-off.

The tool is `target/release/avrow`. Run it from the repository root: its defaults `--tech tech/sg13g2.toml` and `--cells cells` are relative to the working folder, and elsewhere it stops with a message naming the option to give.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/avrow.toml` judges the library: DRC and abutment in the kit's KLayout deck, LVS, extraction, the LEF, originality against the kit's cells, and the specification's limits in `signoff/avrow.limits.toml`. `signoff run signoff/dds.toml` judges the DDS proving block (`block/dds/README.md`) from its RTL, testbench, synthesis and routed layout, with the limits of `signoff/dds.limits.toml`, and the library's own run takes the same routed block as the proof that every drawn cell places, routes and passes the kit's DRC and LVS. Only the last line decides. A library or block is signed off only when that line reads SIGNOFF PASS. Every item that does not pass yet stands in `signoff/pending` with its reason, and CI prints that list.

Thirteen checks of the project's own stand where signoff cannot judge. The first six are run by `make test`, the next three by `make sta`, `make access` and `make blocklvs` after `make block`, `make stretchcheck` and `make benchtable` after the library's sign-off, `make twintable` after the block's, and the last by `make gcd`.

| check | why signoff does not serve | what it does |
|---|---|---|
| tap check, `make tapcheck` | its LVS reads `ntap1` and `ptap1` as wires | draws av_tap_labelled, runs the kit's LVS deck on it and fails unless both devices are extracted |
| access check, `make accesscheck` | OpenROAD finds valid access points on a pin moved off its track (review row DR1) | reads every cell's access report and LEF and fails on a point off the grid or on an edge or rail track, a landing outside its pin's Metal1, a signal pin with fewer than two points, or a report or LEF that is missing or does not parse |
| antenna check, `make antennacheck` | it takes the LEF's antenna figures as given | holds every input's ANTENNAGATEAREA within 5% of W times L of the gates on its net in the cell's CDL, and every output's ANTENNADIFFAREA within 10% of the drain and source areas on its net in the netlist that `signoff extract` writes, and fails on a signal pin without them or on a LEF or netlist that is missing or does not parse |
| tie level, `make tielevel` | its logic check asks every output of a cell with inputs for two levels, and the spare's L_LO is a constant 0 | holds all 16 input states of the spare's extracted netlist at each of the six corners in ngspice and fails unless L_LO stays within 10% of the supply of VSS |
| SDF check, `make sdfcheck` | it leaves SDF and the Verilog models' use of it to the project | writes OpenSTA's SDF for one av_spare_x2n2 at the slow corner, annotates the cell's Verilog model with it in Icarus, drives each input through every state of the others, and fails when an output edge lands more than 10% from its IOPATH's delay, when a path has only COND entries (which Icarus drops), when a path shows no edge, or when Icarus reports an SDF error |
| decap frequency, `make decapfreq` | its decap_ac bench reads the capacitance at 1 MHz, and nothing in it measures how much a decap keeps at clock frequencies | simulates each decap and sg13g2_decap_8 at 1 MHz and 1 GHz at the typical corner, on the extracted netlists, with every channel in 8 segments and in the kit's RF mode, and fails when a decap keeps less than 90% in either form without a `decapfreq:<cell>` row in `signoff/pending`, when the two forms differ by more than 15 points, or when the segmented loss is more than twice or less than half a hand estimate (`cells/av_decap_12/README.md`) |
| clock target, `make sta` | it judges the slack at the SDC's period and sets no period (review row DR7) | loads the routed DDS block and the flow's parasitics into OpenSTA at the slow corner, prints the worst setup and hold slack, the shortest period that closes and the target with a margin of at least 50 ps, and fails on a negative slack, a missing file, an unread report line, no timed endpoint, a worst that is not the timer's own or a loaded net without parasitics |
| block pin access, `make access` | it does not count access points, and OpenROAD falls back to points off the tracks (review rows DR1 and DR3) | runs `pin_access` on a copy of the routed DDS block with a temporary net on every pin that has none, and fails when a signal pin of an avrow cell has fewer than two points on both grids and `signoff/pending` does not list it, or when a drawn cell has no instance or a spare input no net |
| block LVS, `make blocklvs` | its LVS reads the tap devices as wires, so it cannot see a tap that the kit's deck extracts wrongly (review row DR19) | writes the routed DDS block's netlist with OpenROAD's `write_cdl` and the kit's and avrow's CDL, labels the block's ports in a copy of its GDS, runs the kit's KLayout LVS deck on the copy, and fails unless the deck prints its match line |
| stretch rows, `make stretchcheck` | it prints a missed stretch row and gates nothing on it (review row DR28) | reads the `report.json` of the library's last signoff run and fails when a missed stretch row has no `stretch:<row>` line in `signoff/pending` stating the worst value and corner of that run, when a listed row is met, or when the report, the limits or the list is missing or does not parse |
| bench table, `make benchtable` | it judges each row's figure, but it sets none of ours beside the kit's in a table | reads every bench run of the library's last signoff run at all six corners, takes our figure over the kit's, and fails when a ratio that the bench prints differs from it by more than 0.1%, when a run or a figure is missing, printed twice or no number, when the kit's figure is 0, or when the README's table under Benches is not the one just made |
| block and twin, `make twintable` | it judges the avrow block alone, and not what avrow's cells cost against the kit's | measures the routed DDS block and its kit-only twin at three corners, the workload's power, decap capacitance and routing by one method, and fails when the README's table has moved by more than signoff's record allows, or when the avrow block's power, cell area, wire length or slow setup slack strays from signoff's of the same build |
| gcd block, `make gcd` | it judges the blocks that the specification states limits for, and the flow's gcd design has none, so it has no configuration for it | routes the flow's own gcd design with `flow/avrow.mk` added and fails when detailed routing ends with a violation (`checks/route_metrics.py`), when the kit's KLayout DRC deck marks anything or one of its parts crashes (`checks/block_drc.py`, the main and extra rules without density), when an avrow signal pin has fewer than two on-grid access points (`checks/block_access.py`), or when the kit's LVS deck does not match (`checks/block_lvs.py`) |

signoff's LVS reads the kit's `ntap1` and `ptap1` as wires, so it cannot show whether a tap is extracted as the kit's deck extracts it. The tap check (`make tapcheck`, `checks/tap_check.py`) runs the kit's own KLayout LVS deck on the labelled tap against `cells/av_tap/av_tap_labelled.cdl` and fails unless both devices are extracted and the netlists match. The block LVS check (`make blocklvs`, `checks/block_lvs.py`) runs the same deck on the whole routed DDS block, where the library's av_tap must come out as wires. Both read the deck's run log when it fails, and a crash of its KLayout fails with the signal named ("the kit's LVS deck crashed: KLayout stopped on signal 11"). The planted faults are patches under `tests/faults`, each a `[[fault]]` that signoff applies to a copy of the project. Those below belong to `signoff/avrow.toml`, and the DDS block's own are described in its README.

| fault | patch | caught by |
|---|---|---|
| av_tap_labelled without its `ntap1` recognition | `tap_without_ntap1.patch` | the tap check, which must print "ntap1 not extracted" |
| every Metal2 access point and its landing moved 0.02 um off its track | `access_off_track.patch` | the access check, which must name the point "av_tiehi L_HI 0.980 2.520" |
| the Cont of av_tiehi's gate contact dropped, the one link between net X's Metal1 and the pull-up's gate | `dropped_gate_contact.patch` | signoff's lvs on av_tiehi |
| av_antenna_2 without its Recog.diode, the mark that makes its n+ diffusion a `dantenna` | `antenna_without_recog.patch` | signoff's lvs on av_antenna_2, which then finds no device between A and VSS |

## Cells

| cell | function | sites | area (um2) | kit's nearest cell | its area (um2) |
|---|---|---|---|---|---|
| av_tap | NWell to VDD, substrate to VSS | 3 | 5.4432 | none | |
| av_tiehi | constant 1 on L_HI | 3 | 5.4432 | sg13g2_tiehi | 7.2576 |
| av_tielo | constant 0 on L_LO | 3 | 5.4432 | sg13g2_tielo | 7.2576 |
| av_decap_6 | MOS gate capacitance between VDD and VSS | 6 | 10.8864 | sg13g2_decap_4 | 7.2576 |
| av_decap_12 | MOS gate capacitance between VDD and VSS | 12 | 21.7728 | sg13g2_decap_8 | 12.7008 |
| av_decap_24 | MOS gate capacitance between VDD and VSS | 24 | 43.5456 | sg13g2_decap_8 | 12.7008 |
| av_antenna_2 | antenna diode (dantenna) from A to VSS | 2 | 3.6288 | sg13g2_antennanp | 5.4432 |
| av_spare_x2n2 | X = A xor B, Y = !(C & D), constant 0 on L_LO | 16 | 29.0304 | sg13g2_xor2_1, sg13g2_nand2_1 and sg13g2_tielo | 29.0304 |

The decap generator draws any width from 5 to 45 sites, and chooses the fingers of each width so that the cell keeps at least 90% of its capacitance at 1 GHz at the typical corner. At slow_1p08V_125C av_decap_24 and av_decap_6 keep less than 90% in the kit's RF mode. `cells/av_decap_12/README.md` describes the three decaps, and `cells/av_antenna_2/README.md` and `cells/av_spare_x2n2/README.md` the antenna diode and the spare. `avrow cell antenna --w W --l L` draws an antenna diode of another size.

The ties use two transistors. In av_tiehi a diode-connected n-channel device (0.30 um) holds the gate of a 0.90 um p-channel pull-up near VSS, and av_tielo mirrors this with a 0.30 um p-channel diode and a 0.50 um n-channel pull-down. Neither output drives a gate straight from a rail.

### Tap

The tap deepens both tie strips inside the cell, adds a second row of contacts on each and widens the rails over them. It ties the well and the substrate as the kit's cells do, with no recognition text, and its CDL holds no device, because the kit's LVS deck extracts such ties as wires.

The kit's deck recognises an `ntap1` by a `well` text on the TEXT layer and a `ptap1` by a `sub!` text over a Substrate shape. It then makes the whole NWell that the `well` text touches one `ntap1` and stops counting every other n+ tie in that NWell. A row's NWell is one shape across all its abutting cells, so a labelled tap turns the row's well into a net of its own and moves every p-channel bulk of the row off VDD. In the DDS block routed with the earlier, labelled tap (67 instances in 25 rows), the deck extracted 13 `ntap1`, one for each NWell that two rows share, and no `ptap1`. The bulks of all 1,232 p-channel devices lay on those wells' own nets, so every master with a p-channel device and the block itself failed to match (`checks/block_lvs.py` on that block, 2026-12-20). The kit's own cells carry no such text.

The labelled form is still drawn, as av_tap_labelled (`avrow cell tap --labelled`), for a tap in an NWell of its own, where the deck extracts both devices. Its CDL is `cells/av_tap/av_tap_labelled.cdl`. The tap check runs the kit's deck on this form, and the block LVS check on the library's av_tap in the routed block. Note that the deck drops every circuit without a device before it compares, av_tap and the fill cells among them, so in a block it shows that every bulk lies on VDD or VSS, not that each tap is in place.

The deepened n+ tie (y = 3.29 to 3.63 um) starts 0.33 um from each side. Some kit cells draw pSD over their p-channel rows up to 0.30 um past their sides (sg13g2_ebufn_2 and sg13g2_slgcp_1), and n+ diffusion must keep pSD.d1 (0.03 um) from it, or the kit's DRC reads a butted tie and flags pSD.e. `avrow tech` reads that reach from the kit's GDS as `psd_reach`. The earlier tap started the deepened n+ 0.105 um from each side and failed signoff's abutment item beside those cells. With the narrower strip the deepened row holds two contacts instead of three.

The tap's tie resistances below are calculated by hand. Each tie is the kit's `ntap1` or `ptap1` formula (980 ohm um2 over the tie's area in parallel with 980 ohm um over its perimeter, as the kit's schematic symbols compute it) on the area and perimeter that the kit's LVS deck extracts from the labelled form (the netlist in `cells/av_tap/av_tap_labelled.cdl`), in series with its contacts in parallel at 17 ohm each (contact to diffusion in the kit's Magic extraction rules, typical).

| tie | contacts | area (um2) | perimeter (um) | tie (ohm) | contacts (ohm) | total (ohm) |
|---|---|---|---|---|---|---|
| well (`ntap1`), before | 6 | 0.8502 | 4.16 | 195.6 | 2.8 | 198.4 |
| well (`ntap1`), now | 5 | 0.6972 | 4.16 | 201.8 | 3.4 | 205.2 |
| substrate (`ptap1`), before and now | 6 | 0.7958 | 4.16 | 197.7 | 2.8 | 200.6 |

### Pin access

| cell | pin | access points | where (x in um, Metal1 tracks) |
|---|---|---|---|
| av_tiehi | L_HI | 2 | 0.96 on tracks 6 and 7 |
| av_tielo | L_LO | 2 | 0.96 on tracks 2 and 3 |
| av_antenna_2 | A | 2 | 0.48 on tracks 2 and 3 |
| av_spare_x2n2 | A | 2 | 6.24 on tracks 4 and 5 |
| av_spare_x2n2 | B | 7 | 4.32, 4.80, 5.28 and 5.76 on track 5, 5.76, 6.24 and 6.72 on track 6 |
| av_spare_x2n2 | C | 2 | 1.44 on tracks 3 and 4 |
| av_spare_x2n2 | D | 2 | 2.40 on tracks 3 and 4 |
| av_spare_x2n2 | X | 4 | 3.36 on tracks 4 to 7 |
| av_spare_x2n2 | Y | 5 | 1.92 on tracks 3 to 7 |
| av_spare_x2n2 | L_LO | 2 | 0.48 on tracks 2 and 3 |

The counts are those of the access reports that `make cells` wrote (2026-12-20), and the access check passed on them. Each pin's Metal1 encloses the Via1 landing of every point, so the points are in the layout and the LEF, and the access check reads the LEF to confirm it.

### Antenna data

Every signal pin in the LEF carries the antenna figures that the router's antenna check needs, as the kit's pins do. An input has `ANTENNAMODEL OXIDE1` and `ANTENNAGATEAREA`, the GatPoly over Activ of every gate that its net reaches. An output has `ANTENNADIFFAREA`, the Activ of every source and drain region that its net contacts, and so does the antenna diode's input, whose net reaches diffusion alone. avrow computes both from the drawn shapes, following each net from its Metal1 through the contacts to the poly and the diffusion, and refuses to write the LEF of an input that reaches no gate (unless the cell is an antenna diode, whose input must reach diffusion) or an output that contacts no diffusion.

| cell | pin | gate area (um2) | diffusion area (um2) | kit's cell and pin | its figure (um2) |
|---|---|---|---|---|---|
| av_antenna_2 | A | | 0.8100 | sg13g2_antennanp A | 2.0154 diffusion |
| av_spare_x2n2 | A, B | 0.4264 | | sg13g2_xor2_1 A, B | 0.4433 gate |
| av_spare_x2n2 | C, D | 0.2132 | | sg13g2_nand2_1 A, B | 0.2418 gate |
| av_spare_x2n2 | X | | 1.0458 | sg13g2_xor2_1 X | 0.7064 diffusion |
| av_spare_x2n2 | Y | | 1.1916 | sg13g2_nand2_1 Y | 0.6772 diffusion |
| av_spare_x2n2 | L_LO | | 0.2272 | sg13g2_tielo L_LO | 0.2992 diffusion |
| av_tiehi | L_HI | | 0.3060 | sg13g2_tiehi L_HI | 0.3927 diffusion |
| av_tielo | L_LO | | 0.1700 | sg13g2_tielo L_LO | 0.2992 diffusion |

The figures are those of `make antennacheck` on the cells of `make cells` (2026-12-20), which held them to the hand figures from each CDL (W times L over the gates on the net, such as 2 x (0.64 + 1.00) x 0.13 = 0.4264 um2 on A) and to the sum of `ad` and `as` on the net in the netlists of `signoff extract`, and found no difference. The kit's figures are those of its standard-cell LEF. The spare's outputs have more diffusion than the kit's, because X is contacted at both ends of its n-channel row and Y's p-channel drain lies between gate columns 0.96 um apart.

## Layout

A fixed cell is described by its stick layout, `cells/<cell>.sym`, beside the folder `cells/<cell>/` that holds its schematic, Verilog model and notes. It gives the cell's width in sites, its ports, the centres of its poly columns and its diffusion rows. A row lists terminals and gates in turn from left to right, its gates on consecutive columns.

```
columns 0.72
row pmos w=0.90 from=0 VDD X L_HI
row nmos w=0.30 from=0 VSS X X
```

`avrow-geom` places each row between the limits that the tie strips, rails and wells leave. A contact sits midway between two gates and 0.255 um beyond an end gate, or farther where the row gives `left=` or `right=`. A series node that nothing else uses gets no contact. `contacts=` keeps a row's contacts to the rail side, so Metal1 can cross the rest of its diffusion. Neighbouring columns with the same gate net are joined in poly between the rows. VDD on a p-channel terminal and VSS on an n-channel one run straight into their rail, and every other connection is left to the router.

`avrow-route` connects each net on a grid whose columns are the Metal2 tracks, the poly columns and the contact columns, and whose rows are the half Metal1 tracks, the centres of the contact strips and the heights where a gate contact fits. Every wire is 0.16 um wide and keeps M1.b to every other net and half of M1.b to the cell's sides. A gate contact is placed where a net's path reaches a poly column, and a column whose group is already joined may take a further contact, so the poly can carry a net across the Metal1 of another. A path that would leave a notch or a neck in its own net's Metal1 is undone and searched again without the nodes at fault. Nets are routed narrowest first, and when one cannot be connected the router tries again in other orders, up to 48 from a fixed shuffle. Each signal pin then takes a Via1 landing at every crossing of a Metal2 track (not the cell's edges) and a Metal1 track from 2 to 7 that its Metal1 already covers, and is wired to further crossings until it has two. A net that cannot be connected, or a pin with fewer than two points, stops the tool with an error naming it.

## Template

`tech/sg13g2.toml` is written by `avrow tech -o tech/sg13g2.toml` (`make tech`) from the kit's technology and standard-cell LEF, the kit's DRC rule values and the platform's `make_tracks.tcl`. A test fails when it differs from a fresh read. The well and tie-strip extents are the ones most of the kit's cells draw (NWell from y = 1.75 to 4.17 um and 0.24 um past each side). `psd_reach` is the farthest that any of them draws pSD past a side.

`tech/kit_reach.py` lists how far each of the kit's cells draws pSD, NWell and Activ past the left and right side of its prBoundary, and `--abuts` prints the cells of farthest reach as the `library.abuts` list of `signoff/avrow.toml`, so signoff's abutment item places avrow's cells beside them. A test fails when that list differs from the script's output. On the kit here the script read pSD 0.30 um past both sides in sg13g2_ebufn_2 and sg13g2_slgcp_1, NWell 0.30 um past the left side in sg13g2_slgcp_1 and the right in sg13g2_dlhq_1, and no Activ past either side. Most cells draw pSD 0.07 um past each side.

The platform's track file gives Metal1 a 0.48 um pitch and Metal2 0.42 um, which does not fit the kit's cells. avrow uses the technology LEF's pitches instead (Metal1 horizontal at 0.42 um, Metal2 vertical at 0.48 um, both from the cell origin). Access points use Metal1 tracks 2 to 7, because tracks 0, 1, 8 and 9 are too close to the rails for a Via1 landing, and never the Metal2 tracks on the cell's edges.

lef21 3.0.0-pre.2 cannot read the kit's LEF (it stops at MANUFACTURINGGRID and PROPERTYDEFINITIONS), so `avrow tech` reads the few statements it needs line by line. lef21 writes the library's LEF, and gds21 reads the kit's GDS and writes the cells'.

## Usage

```
avrow tech -o tech/sg13g2.toml [--pdk-root DIR] [--flow-home DIR]
avrow cell tap [--sites N] [--labelled] -o DIR [--report FILE] [--corner C]
avrow cell decap --sites N -o DIR [--report FILE] [--corner C]
avrow cell antenna [--w W --l L] -o DIR [--report FILE] [--corner C]
avrow cell tiehi|tielo|spare -o DIR [--report FILE] [--corner C]
avrow route cells/av_spare_x2n2.sym --grid m1m2 --report build/access.txt [-o DIR]
avrow cell --help
avrow route --help
```

`avrow cell` writes `<cell>.gds` and `<cell>.lef` into DIR, making DIR if needed, and `--report FILE` the access report: a line for the cell and its size, one line per distinct access point (cell, pin, x and y in um, Metal1 and Metal2 track) and one per signal pin with its count. `--sites` sets the tap's width, 2 or 3 sites, and the decap's, 5 to 45 sites, and the ties and the spare have a fixed width. The library's tap is av_tap at 3 sites, and a 2-site tap is av_tap_2, so two layouts of different width never share a name. `--labelled` draws av_tap_labelled (av_tap_labelled_2 at 2 sites), the tap with the kit's recognition texts (see Tap). `avrow cell antenna` draws av_antenna_2, and with `--w W --l L` (um) a `dantenna` of that size in the fewest sites that hold it, named `av_antenna_<sites>_w<W>_l<L>`. `avrow route` places and routes any stick layout and writes its report, and with `-o` its views. A decap and an antenna diode also get `<cell>.cdl`, the schematic of the devices that the generator drew, in the form of the kit's CDL. For av_decap_6, av_decap_12, av_decap_24 and av_antenna_2 a test holds it to the hand-written CDL in `cells/`, which signoff's lvs reads, and for other sizes it is the schematic that the characterisation extracts against. An unknown cell, a site count out of range, a diode size outside the kit's range or one that 45 sites cannot hold, a `.sym` that does not parse, a net that cannot be connected, a pin with fewer than two access points, an input that drives no gate or an output that contacts no diffusion, a report path that names one of the views or lies in a folder that does not exist, or a view whose place holds a folder stops the tool with an error. The views and the report are first written into a private temporary folder beside their targets and moved into place together under a lock on the folder, so a run leaves its whole set or nothing, and two runs into one folder leave a matching set from one of them. A run that is killed leaves its private folder, `.avrow-<pid>-<n>`, behind. At its start, under the same lock, each run removes every such folder in its target folders whose process no longer exists, and leaves alone those of live processes, which may be writing. What it cannot remove, or an entry of that name that is not a folder, it names on standard error and goes on.

`--corner C` then characterises the drawn cell (see Characterisation) at one of the kit's six corners, named in full or as typ, slow or fast for the 1.2 V ones, and writes `<cell>_<corner>.lib` and the datasheet `<cell>.md` into DIR. The corner is checked before anything is drawn. A cell of `signoff/avrow.toml` is extracted by `signoff extract` with that configuration. A decap or antenna diode of another size is extracted with a configuration of its own, written into the run folder, against the `<cell>.cdl` drawn beside it, and takes the cell table's entry of the library cell of its kind (for a decap, the nearest in width) without the specification's rows. Taps of other widths have no schematic and cannot be characterised.

The datasheet gives the figures that the specification states for the cell's kind, measured at corner C on the extracted netlist in a run of their own (`char/figures.py`, one ngspice thread). A decap's are its capacitance at 1 MHz from an AC run with 1 V on its supply, its capacitance per um2, its leakage and its leakage per fF, as the decap_ac bench measures them. A tie's are its level with 10 uA drawn from L_HI or driven into L_LO, the drop from its rail and its leakage, as the tie_dc bench measures them. Other cells have no such figure, and the spare's sheet says that no bench was run for it. `tests/test_cell_figures.py` holds the sheets of av_decap_12, av_tiehi and av_tielo within 2% of the benches of `signoff sim` at the typical corner, and the sheet of av_decap_17, a width that the library does not ship, within 5% of the hand estimate of `cells/av_decap_12/README.md` taken on its drawn gates. In the run of 2026-12-20 av_decap_17 read 138.0 fF against 134.2 fF by hand, and av_decap_12 88.79 fF against the bench's 88.79 fF.

A characterisation that fails after drawing, for example on a machine without ngspice, leaves the views in DIR, writes no Liberty or datasheet, and keeps its runs in `DIR/.char-<cell>-<corner>` for their logs.

`avrow tech` stops, naming the file, on a kit file that is missing or cut short: a LEF file must end with `END LIBRARY`, and the GDS must run whole to its end-of-library record and, where it pads, to the end of a 2048-byte block.

## PCells

`pcell/avrow_lib.py` registers the KLayout library `avrow` with the PCells AvTap, AvTie, AvDecap, AvSpare and AvAntenna. Each PCell runs `avrow cell` with its parameters and reads the GDS back, so its layout is the command line's.

```
klayout -zz -r pcell/avrow_lib.py
ly = pya.Layout(); ly.create_cell("AvDecap", "avrow", {"sites": "12"})
```

`pcell/README.md` gives the parameters, how to load the library in the KLayout application, the binary it runs, its cache, what a bad parameter gives, and a picture of each PCell. `make pcelltest` (in `make test`) holds every PCell's layers to the command line's GDS of the same cell with an empty XOR.

## Characterisation

The Liberty files `lib/avrow_<corner>.lib` are made by the characteriser in `char/` at the kit's six corners: the three 1.2 V corners of the specification (typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C) and the three 1.5 V corners (typ_1p50V_25C, slow_1p35V_125C and fast_1p65V_m40C), with the kit's `mos_tt`, `mos_ss` and `mos_ff` sections. `signoff/avrow.toml` gives the 1.5 V corners as corners of its own, each with its process, supply, temperature and Liberty, so that signoff's liberty, arcs, logic and spec checks run there as at the 1.2 V ones, which the locked limits list. It simulates the netlists that `signoff extract signoff/avrow.toml` writes from the layouts, the same netlists that signoff simulates when it judges the Liberty, and never another extraction.

```
make liberty                  # extract, characterise the eight cells at all six corners into build/lib
make lib                      # the three 1.2 V corners, then copy into lib/ and rewrite the spare's specify block
make lib CORNERS=typ,slow     # any subset of the six; typ, slow and fast name the 1.2 V corners
make corners                  # the three 1.5 V corners into lib/
make datasheets               # datasheets/<cell>.md from lib/ and the last signoff run's spec values
```

`make` runs `make liberty`, and signoff's rebuilt check compares every file of `lib/` with `build/lib/`, so a committed Liberty that no longer follows the layouts fails CI at any of the six corners. `make lib` and `make corners` characterise only the corners that they copy. A corner that is not one of the six stops `make lib` before anything is drawn, with the six listed: `characterise: unknown corner 'nokit'; the corners are typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, typ_1p50V_25C, slow_1p35V_125C, fast_1p65V_m40C, and typ, slow, fast name the first three`. `tests/test_request_lines.py` runs `make lib CORNERS=nokit`, `make lib CORNERS=typ,slow` and `make corners` as written in one clean copy, and holds each to the files that it may write. Each ngspice run is one job of `char/char.mk`, with a folder of its own under `build/char/runs/<corner>/<cell>/<deck>`, and make runs them in parallel on every core (`JOBS=N` sets fewer). The project's `char/.spiceinit` is the kit's with `set num_threads=1` added, because the kit's setting keeps two threads busy in every run (review row DR9). A run that fails, prints no figure that the deck asks for, or prints one that does not parse stops the build with the cell, corner and deck named, and each result and Liberty file is written to a temporary name and then renamed, so nothing is left half written.

Each datasheet in `datasheets/` gives every figure of its cell at the six corners in one table: the leakage, the least and greatest state, each input's capacitance, each arc's rise and fall delay at the table point of 96.6 ps and 23.4 fF, and each of the specification's rows that judges the cell. Beside each figure stands, in brackets, that of the kit's nearest cell at the same corner: from the kit's own Liberty for the Liberty figures, and from the same bench run for a row whose bench measures the kit's cell too (a tie's drop, av_decap_12's capacitance). The spare's pins are set beside sg13g2_xor2_1's and sg13g2_nand2_1's by `kit_pins` in `char/cells.toml` (C and D beside the NAND's A and B), and its leakage beside the sum of sg13g2_xor2_1, sg13g2_nand2_1 and sg13g2_tielo. The kit's cell is named in a column of its own, and a corner at which the kit has no Liberty gets no bracket. `tests/test_char.py` holds the spare's bracket for A to X at typ_1p50V_25C and for C's capacitance to the kit's Liberty read directly. `make datasheets` needs the last signoff run of the library (`make signoff`), whose spec values and bench runs it reads.

The cells' functions, footprints and the kit's nearest cells are listed in `char/cells.toml`, and the pins come from each cell's LEF. For every output the characteriser finds each input that can switch it and each state of the other inputs that lets it. The XOR's arcs carry `when` conditions (A to X when B is 0, positive unate, and when B is 1, negative unate), and the NAND's need none. Beside its conditional arcs each XOR input has an unconditional `non_unate` arc, as sg13g2_xor2_1 has, for the tools that drop conditions. At every table point it takes the slower of the two conditional delays, with the transition of that arc, and it has no energy table of its own, so power is read from the conditional arcs alone.

| figure | how it is measured |
|---|---|
| leakage | an operating point for every input state, the power that every source delivers, inputs included; `cell_leakage_power` is the mean of the states |
| delay and transition | one transient run an arc, with one instance of the cell for each of the 7 by 7 points of the kit's grid (input transition 18.6 ps to 2.51 ns, load 1 fF to 0.3 pF), each on a supply of its own and driven by a straight ramp whose 20% to 80% time is the index; delay from 50% to 50%, transition from 20% to 80% |
| internal energy | the charge that the cell's supply delivers over an edge, less the settled leakage and, for a rising output, the load's C V^2 |
| pin capacitance | the input source's charge over an edge divided by the supply, at 96.6 ps and 23.4 fF, averaged over the side states, with the range over them |
| capacitance of an input with no arc | the small-signal capacitance at 1 MHz with the input held at 11 biases from 0 to the supply, averaged by the trapezoid rule, which is the charge over the swing divided by the supply (av_antenna_2's A) |

The transient runs use gear integration with a truncation-error limit of 0.15, because with the default limit the 20 ps edges at 1 fF were measured up to 5 ps late at the fast corner. Each output must settle within 2% of its rail before the next edge, or the run fails. A delay may be negative where a slow input lets the output cross half the supply before the input does. One table entry of the six Liberty files is: av_spare_x2n2's Y rising from D at fast_1p65V_m40C, with a 2.51 ns input transition and 1 fF, reads -11.65 ps. signoff's liberty and arcs checks passed on it, OpenSTA reading the file without a warning. The kit's six files hold no negative delay. The characteriser accepts a delay down to half the input's rail-to-rail ramp before its 50% point, the moment its edge begins, and stops on an earlier one and on a transition at or below zero (`tests/test_char.py` holds the bound at 15.0 and 15.6 ps for the fastest ramp). The ties have the functions "1" and "0". The physical cells are marked by their footprint as the kit marks sg13g2_decap_8 and sg13g2_antennanp: av_tap and av_antenna_2 with `dont_touch` and `dont_use`, and the three decaps with these and `is_decap_cell`. The spare is marked `dont_use` in `char/cells.toml`. OpenSTA and Yosys read the three attributes without a warning. Yosys's ABC maps to no `dont_use` cell (tried on a copy of the kit's typical Liberty with sg13g2_xor2_1 marked, where an XOR became an XNOR and an inverter). OpenROAD's `report_dont_use`, the list that its resizer consults in every repair of the flow, holds av_tap, av_decap_12 and av_spare_x2n2 from the Liberty alone (`tests/test_spare_keep.py`). The DDS flow therefore sets no `DONT_USE_CELLS` of its own. av_tap's leakage reads 0 pW, because its extracted netlist holds no device (its ties are wires to every extraction, the kit's deck and signoff's alike), so the reverse-biased well diodes are not in its figure.

The spare's Verilog model `cells/av_spare_x2n2/av_spare_x2n2.v` carries a `specify` block that `char/specify.py` writes from the typical Liberty, each delay taken at the table point of 96.6 ps and 23.4 fF, with a plain path for each unconditional arc beside the conditional paths. A test fails when the committed block differs from the committed Liberty. Without the unconditional arcs, OpenSTA's `write_sdf` gives X only COND IOPATHs, and Icarus 13 drops these (it says so only under `-sdf-verbose`), so X kept the model's typical delays of 180 to 253 ps at the slow corner (`make sdfcheck` on a copy of the slow Liberty without them, 2026-12-20). With them, every edge of X and Y lands within 1 ps of its annotation. Icarus applies a plain IOPATH to the conditional paths as well, so in Icarus the model's plain path changes nothing: the check passes on a copy of the model without it, and unannotated runs of both copies give the same delays. The plain path is there for simulators that match IOPATH entries to paths exactly, none of which is on this machine. `write_sdf` leaves the typical value of each triple empty, and Icarus with its default typical delays then prints `Chosen value not defined` and annotates nothing, so compile with `iverilog -Tmax` (or `-Tmin`).

`avrow cell KIND -o DIR --corner C` draws the cell, then runs `char/cell.py`, which extracts it from DIR with `signoff extract`, characterises it at corner C and writes `<cell>_<corner>.lib` and the datasheet `<cell>.md` into DIR. `char/cell.py` sits above the characteriser (`char/characterise.py`), the datasheet writer (`char/datasheet.py`) and the runs of the stated figures (`char/figures.py`). The datasheet writer reads LEF and the cell table through the characteriser, and the characteriser imports neither, which a test confirms.

The characteriser's tests (`tests/test_char.py`) run it on stand-ins whose figures are known by hand: an output driven through 2.5 kohm up and 5 kohm down, so a swapped edge reads twice or half the delay, with 3 fF and 2 fF on the inputs, a tie whose leakage is a resistor's, and an antenna cell with 4 fF on A and one with the cell's own diode, held within 5% of the hand figure from the kit's diode model (see `cells/av_antenna_2/README.md`). The leakage of the ties and the decap, which signoff does not simulate again because they have no arcs, is compared with the leakage that the tie_dc and decap_ac benches print. One test runs a ring oscillator through the characteriser's ngspice call and fails when the CPU time exceeds 1.25 times the wall time. With `set num_threads=2` in its place, the same test measured 10.0 s of CPU in 5.1 s.

## Benches

The specification's limits on the ties, the decap and the spare are judged on three ngspice testbenches in `benches/`, listed as `[[bench]]` entries in `signoff/avrow.toml`. signoff's spec check runs each of them at every corner on the netlists extracted from the layouts, ours and the kit's alike, and every bench instantiates the kit's nearest cell beside ours, so each ratio is taken at one corner in one run.

| bench | what it does |
|---|---|
| tie_dc | An operating point with 10 uA drawn from L_HI and driven into L_LO gives the drop from the rail. A second, unloaded copy of each tie on a supply of its own gives the leakage, the current that this supply delivers. |
| decap_ac | Each decap has a supply of its own, with AC 1 V. The capacitance is -Im(I) / (2 pi f) at 1 MHz and the leakage is the supply's DC current. Density divides the capacitance by the cell's area (10.8864, 21.7728 and 43.5456 um2 for av_decap_6, av_decap_12 and av_decap_24, 12.7008 um2 for sg13g2_decap_8). |
| spare_arcs | Each switching input has an instance of its own for each level of the other input, which gives the arcs of both edges. One source drives every instance with the same ramp, 100 ps from rail to rail. Each output carries 4 fF and a delay runs from the input's 50% point to the output's. The XOR's worst is taken over both inputs, both edges and both levels of the other input (8 arcs), and the NAND's over its 4 arcs with the other input high. |

The last column divides our figure by the kit's, at one corner in one run. `make benchtable` (`benches/bench_table.py`) writes the table below from the runs of the library's last signoff run, `build/signoff/avrow/spec/<bench>/<corner>/run.log`, and fails when this table is not the one that it makes. Where the bench prints a ratio of its own, the two must agree within 0.1%, so a figure read from the wrong line or divided the wrong way round fails. `tests/test_bench_table.py` runs it on logs with round figures, whose ratios are known by hand (24 mV over 16 mV is 1.500, and 0.667 the wrong way round).

| bench | figure | corner | ours | kit's | ours over kit's |
|---|---|---|---|---|---|
| tie_dc | VDD minus L_HI, av_tiehi and sg13g2_tiehi (mV) | typ_1p20V_25C | 23.15 | 16.82 | 1.377 |
|  |  | slow_1p08V_125C | 32.11 | 24.8 | 1.295 |
|  |  | fast_1p32V_m40C | 15.89 | 11.15 | 1.425 |
|  |  | typ_1p50V_25C | 18.01 | 13.35 | 1.349 |
|  |  | slow_1p35V_125C | 24.33 | 18.86 | 1.290 |
|  |  | fast_1p65V_m40C | 12.49 | 9.12 | 1.370 |
| tie_dc | L_LO minus VSS, av_tielo and sg13g2_tielo (mV) | typ_1p20V_25C | 15.75 | 8.062 | 1.953 |
|  |  | slow_1p08V_125C | 23.78 | 12.48 | 1.905 |
|  |  | fast_1p32V_m40C | 12.5 | 6.317 | 1.979 |
|  |  | typ_1p50V_25C | 11.85 | 6.106 | 1.940 |
|  |  | slow_1p35V_125C | 16.49 | 8.79 | 1.876 |
|  |  | fast_1p65V_m40C | 9.903 | 5.161 | 1.919 |
| tie_dc | leakage, av_tiehi and sg13g2_tiehi (pA) | typ_1p20V_25C | 9.565 | 44.33 | 0.216 |
|  |  | slow_1p08V_125C | 3.702 | 11.73 | 0.316 |
|  |  | fast_1p32V_m40C | 24.44 | 163.6 | 0.149 |
|  |  | typ_1p50V_25C | 21.02 | 150 | 0.140 |
|  |  | slow_1p35V_125C | 8.384 | 37.4 | 0.224 |
|  |  | fast_1p65V_m40C | 54.47 | 568 | 0.096 |
| tie_dc | leakage, av_tielo and sg13g2_tielo (pA) | typ_1p20V_25C | 9.241 | 45.23 | 0.204 |
|  |  | slow_1p08V_125C | 2.155 | 10.61 | 0.203 |
|  |  | fast_1p32V_m40C | 33.2 | 178.1 | 0.186 |
|  |  | typ_1p50V_25C | 36.37 | 170.4 | 0.213 |
|  |  | slow_1p35V_125C | 10.29 | 40.01 | 0.257 |
|  |  | fast_1p65V_m40C | 130.6 | 667.8 | 0.196 |
| decap_ac | capacitance, av_decap_12 and sg13g2_decap_8 (fF) | typ_1p20V_25C | 88.79 | 35.71 | 2.487 |
|  |  | slow_1p08V_125C | 84.62 | 34.09 | 2.483 |
|  |  | fast_1p32V_m40C | 92.22 | 37.03 | 2.491 |
|  |  | typ_1p50V_25C | 88.74 | 35.65 | 2.489 |
|  |  | slow_1p35V_125C | 85.27 | 34.32 | 2.485 |
|  |  | fast_1p65V_m40C | 91.57 | 36.73 | 2.493 |
| decap_ac | density, av_decap_12 and sg13g2_decap_8 (fF/um2) | typ_1p20V_25C | 4.078 | 2.811 | 1.451 |
|  |  | slow_1p08V_125C | 3.887 | 2.684 | 1.448 |
|  |  | fast_1p32V_m40C | 4.236 | 2.915 | 1.453 |
|  |  | typ_1p50V_25C | 4.076 | 2.807 | 1.452 |
|  |  | slow_1p35V_125C | 3.917 | 2.702 | 1.449 |
|  |  | fast_1p65V_m40C | 4.206 | 2.892 | 1.454 |
| decap_ac | leakage, av_decap_12 and sg13g2_decap_8 (pA) | typ_1p20V_25C | 1677 | 654.5 | 2.562 |
|  |  | slow_1p08V_125C | 467.8 | 181 | 2.585 |
|  |  | fast_1p32V_m40C | 5675 | 2211 | 2.566 |
|  |  | typ_1p50V_25C | 5731 | 2217 | 2.585 |
|  |  | slow_1p35V_125C | 1635 | 626.4 | 2.610 |
|  |  | fast_1p65V_m40C | 1.869e+04 | 7224 | 2.586 |
| decap_ac | leakage per fF, av_decap_12 and sg13g2_decap_8 (pA/fF) | typ_1p20V_25C | 18.89 | 18.33 | 1.030 |
|  |  | slow_1p08V_125C | 5.527 | 5.309 | 1.041 |
|  |  | fast_1p32V_m40C | 61.53 | 59.72 | 1.030 |
|  |  | typ_1p50V_25C | 64.58 | 62.18 | 1.039 |
|  |  | slow_1p35V_125C | 19.18 | 18.25 | 1.051 |
|  |  | fast_1p65V_m40C | 204.1 | 196.7 | 1.038 |
| spare_arcs | worst A/B to X, av_spare_x2n2 and sg13g2_xor2_1 (ps) | typ_1p20V_25C | 114.7 | 107 | 1.071 |
|  |  | slow_1p08V_125C | 175.3 | 161.8 | 1.084 |
|  |  | fast_1p32V_m40C | 79.26 | 74.37 | 1.066 |
|  |  | typ_1p50V_25C | 80.59 | 75.11 | 1.073 |
|  |  | slow_1p35V_125C | 116.3 | 107.8 | 1.078 |
|  |  | fast_1p65V_m40C | 57.6 | 54.41 | 1.059 |
| spare_arcs | worst C/D to Y, av_spare_x2n2 and sg13g2_nand2_1 (ps) | typ_1p20V_25C | 67.61 | 59.9 | 1.129 |
|  |  | slow_1p08V_125C | 100 | 86.16 | 1.161 |
|  |  | fast_1p32V_m40C | 50.08 | 44.81 | 1.118 |
|  |  | typ_1p50V_25C | 47.36 | 41.91 | 1.130 |
|  |  | slow_1p35V_125C | 67.63 | 58.94 | 1.147 |
|  |  | fast_1p65V_m40C | 36.53 | 33.11 | 1.103 |
| decap_ac | capacitance of av_decap_6 (fF); its density and leakage per fF over sg13g2_decap_8's | typ_1p20V_25C | 37.55 | | 1.227 and 0.990 |
|  |  | slow_1p08V_125C | 35.8 | | 1.225 and 0.997 |
|  |  | fast_1p32V_m40C | 38.97 | | 1.228 and 0.990 |
|  |  | typ_1p50V_25C | 37.51 | | 1.227 and 0.996 |
|  |  | slow_1p35V_125C | 36.07 | | 1.226 and 1.003 |
|  |  | fast_1p65V_m40C | 38.67 | | 1.228 and 0.996 |
| decap_ac | capacitance of av_decap_24 (fF); its density and leakage per fF over sg13g2_decap_8's | typ_1p20V_25C | 203.6 | | 1.663 and 0.999 |
|  |  | slow_1p08V_125C | 194 | | 1.660 and 1.012 |
|  |  | fast_1p32V_m40C | 211.4 | | 1.665 and 0.994 |
|  |  | typ_1p50V_25C | 203.4 | | 1.664 and 1.003 |
|  |  | slow_1p35V_125C | 195.5 | | 1.661 and 1.018 |
|  |  | fast_1p65V_m40C | 209.8 | | 1.666 and 0.999 |

The figures are those of `signoff run signoff/avrow.toml` (signoff 1.6c, 2026-12-21) on the tree of commit 2d85ac6 before it was committed, and `.ci/run` holds the table to its own run on every commit. Every row of these benches was met at all six corners. The two stretch rows of av_decap_12 were missed at every corner, its density over the kit's at 1.448 to 1.454 against 1.5 and its leakage per fF at 1.030 to 1.051 times the kit's against 1.0, because its fingers trade capacitance at 1 MHz for capacitance at 1 GHz (review row DR25). Both stand in `signoff/pending` under `stretch:decap12_density_stretch` and `stretch:decap12_leak_per_ff_stretch` with the worst value and corner of that run, 1.448 at slow_1p08V_125C and 1.051 at slow_1p35V_125C, and `make stretchcheck` holds the rows to each run.

At the 1.5 V corners the picture is the one at 1.2 V. av_tiehi drops 1.29 to 1.37 times the kit's tie and av_tielo rises 1.88 to 1.94 times, each well inside the 50 mV limit (24.3 mV at most, at slow_1p35V_125C), because their smaller devices trade drive for leakage: they leak 0.10 to 0.26 times the kit's ties. av_decap_12 holds 2.49 times sg13g2_decap_8's capacitance on 1.5 times its sites, 1.449 to 1.454 times its density, and leaks 1.038 to 1.051 times as much per fF. The spare's XOR is 1.059 to 1.078 times sg13g2_xor2_1's worst delay and its NAND 1.103 to 1.147 times sg13g2_nand2_1's, against the limit of 1.2.

The kit's figures check the method. Its ties drop 17, 25 and 11 mV at the 1.2 V typical, slow and fast corners and 13, 19 and 9 mV at the 1.5 V ones, and rise 8, 12 and 6 mV and 6, 9 and 5 mV. sg13g2_decap_8 reads 35.7, 34.1 and 37.0 fF at 1.2 V and 35.7, 34.3 and 36.7 fF at 1.5 V, against 35.5 fF at the typical corner from its schematic alone, because its extracted netlist includes the wiring.

signoff takes these figures from the benches alone, so the bench tests in `make test` (`tests/test_benches.py`) measure them again in separate ngspice runs on the same extracted netlists at the typical corner. The tie levels are compared with a DC sweep of the load current, the capacitances with the charge that a 20 mV supply ramp in 10 ns draws, and the leakages and their ratios with runs of each cell alone that read the current at VSS. The choice of the worst arc is run on RC stand-ins whose slower inputs are A and C, and then B and D. A deck with an unknown cell, a deck with a line that does not parse and a missing layout must each leave the rows unmeasured and `signoff sim` failing.

## DDS block

The proving block is the front end of a ROM-less DDS in `block/dds/`, whose README gives its design, latency, layout and verification. `make block` takes it through the OpenROAD flow scripts from synthesis to a routed and streamed layout in `build/dds/`, with av_tiehi from synthesis and av_tap, av_spare_x2n2, av_tielo, av_antenna_2, av_decap_6, av_decap_12 and av_decap_24 inserted by the hooks of the flow include (see Flow include). `make block-synth` draws the cells and runs synthesis alone. `make sta` gives the block's clock target, `make twin` builds the same block on the kit's cells alone into `build/dds-twin/`, and `make twintable` sets the two side by side. `make signoff` runs signoff on the library and then on the block.

One run at a time writes the block of a BUILD folder. `make block` and `make block-synth` hold an exclusive kernel lock on `$(BUILD)/dds.lock` (`checks/block_lock.py`) for the whole run, and the synthesis that `make block` starts shares it. `make twin` holds one of its own on `$(BUILD)/dds-twin.lock`. A second run in the same folder, the `make tiehigh` of `make test` included, stops at once and prints the process ID, start time and command of the run that holds the lock. Every process of the run keeps the lock, so it is released when the last of them ends, however that happens. A `kill -9` of the first `make` alone leaves the flow running and holding the lock, and the message then names the steps still running. The whole run stops with Ctrl-C or a signal to its process group (`kill -- -PID`). The lock file stays in place and means nothing while no process holds it.

`make block` and `make block-synth` remove `synth.v`, `synth.odb`, `6_final.odb`, `6_final.gds`, `6_final.v` and `6_final.spef` under `$(BUILD)/dds` before any step, and copy each of their own back whole only when the flow has finished. A failed or stopped run therefore leaves none of them, synthesis alone leaves no routed block beside its new netlist, and a later `make access`, `make blocklvs` or signoff run fails on a missing file instead of passing on an old block. When synthesis fails, both print each error line of the synthesis logs with its file, line and column (`checks/synth_log.py`) before they stop. The flow runs Yosys at `-v 3`, which keeps the front end's messages out of its numbered logs, so the synthesis step writes a full log, `1_yosys_full.log`, beside them. On 2026-12-20 a syntax error planted on line 12 of a copy of `dds.sv` was printed as `dds.sv line 12, column 25: expected ';'` (`tests/test_block_flow.py`, which runs the real synthesis on the copy). `make access` removes its report before it reads the database, and it tells a database that OpenROAD cannot read from a crash of its own probe. `make block` and `make block-synth` check that `FLOW_HOME` holds the flow's Makefile. The flow's own logs, reports and results under `$(BUILD)/dds` keep what the failed stage left. Every input file of the project's checks is read as UTF-8, and a bad byte or a line that does not parse stops the check with the file and the line named.

The flow include does not use the platform's track file, `make_tracks.tcl` of the flow's ihp-sg13g2 platform. That file gives Metal1 a pitch of 0.48 um and Metal2 one of 0.42 um, the two swapped against the technology LEF and the pins of the kit's cells and of avrow's. On those tracks the DDS block still routes with no violation, but its avrow pins keep at most two on-grid access points and most keep none (the planted fault `dds_platform_tracks`). The include's own file, `flow/make_tracks.tcl`, puts Metal1 at 0.42 um in y and Metal2 at 0.48 um in x from the lowest row's origin, and keeps the platform's lines from Metal3 up.

## Flow include

A design of the OpenROAD flow scripts takes avrow with one line at the end of its `config.mk`.

```
include /path/to/avrow/flow/avrow.mk
```

The include finds the avrow checkout from its own path, and `make` must have been run there first, because the cells' GDS are read from its `build/cells`. When it is read, it looks for every LEF, GDS and Liberty file that it names, and a missing one stops the flow before synthesis with the file and the checkout in which to run `make`. It adds avrow's LEF, GDS and Liberty at the three 1.2 V corners to the kit's, makes av_tiehi and av_tielo the tie cells, replaces the platform's track file with `flow/make_tracks.tcl`, and sets the four insertion hooks below. The flow's own fill after the decaps takes sg13g2_fill_1 and sg13g2_fill_2 only (`FILL_CELLS`), because its filler placement would put decaps with no check against the wires, where they can break rule M1.b.

| hook | flow variable | what it places |
|---|---|---|
| `flow/tapcell.tcl` | `TAPCELL_TCL` | av_tap in every row, in a checkerboard, `AVROW_TAP_DISTANCE` apart |
| `flow/insert_spares.tcl` | `POST_TAPCELL_TCL` | `AVROW_SPARES` av_spare_x2n2 on a grid over the core, fixed, with A to D on the spare's own L_LO and a reserve av_tielo beside each |
| `flow/pre_global_route.tcl` | `PRE_GLOBAL_ROUTE_TCL` | an av_antenna_2 on each input port's net beside its first sink (`flow/insert_antennas.tcl`) |
| `flow/fill_decaps.tcl` | `POST_DETAIL_ROUTE_TCL` | after detailed routing, the masters of `AVROW_DECAP_MASTERS` in the free sites of every row, widest first, where the decap's own Metal1 grown by M1.b meets no routed Metal1 or Via1 landing of another net |

A design sets these before the include to change them.

| setting | default | meaning |
|---|---|---|
| `AVROW_TAP_DISTANCE` | 20 | tapcell's distance in um, the reach of the kit's latch-up rules LU.a and LU.b |
| `AVROW_SPARES` | 4 | spares in the core; four sit at its quarter points, and 0 places none |
| `AVROW_INPUT_ANTENNAS` | 1 | 1 places an antenna diode on every input that reaches an instance, 0 places none |
| `AVROW_DECAP_MASTERS` | av_decap_24 av_decap_12 av_decap_6 sg13g2_decap_4 | the decaps' masters after detailed routing, any order; they are tried widest first |
| `AVROW_GDS_DIR` | `build/cells` of the checkout | the folder of the cells' GDS |

A hook stops the flow with the setting's name and value when the value is not of its kind, or when a setting is missing because the hook was sourced without the include. The include sets `TAPCELL_TCL`, `POST_TAPCELL_TCL`, `PRE_GLOBAL_ROUTE_TCL`, `POST_DETAIL_ROUTE_TCL`, `MAKE_TRACKS` and `FILL_CELLS` outright, so a design with hooks of its own must source avrow's from them. `tests/test_flow_include.py` resolves the include through the flow's own make in the gcd and DDS configurations and in one written elsewhere, and runs the track file, the taps, the spares and the hook before global routing in OpenROAD on small floorplans, among them one whose die does not start at the origin. Each setting is tried with values past its range and of the wrong kind. `tests/test_fill_decaps.py` runs the decap fill on a stand-in routed block (see the DDS block's README, section Decaps after routing).

### gcd

`make gcd` runs the flow's own gcd design, read from `$FLOW_HOME/designs/ihp-sg13g2/gcd` and not copied, into `build/gcd`. Its configuration, `block/gcd/config.mk`, holds that design's `config.mk` and the include, which comes first there only because it finds the checkout from its own path. gcd's configuration sets none of the include's variables, which the include's test confirms. The run is cleared and copied back as `make block` is, under a lock of its own on `$(BUILD)/gcd.lock`, and then detailed routing must end with no violation, and the kit's DRC deck, the block pin-access check and the kit's LVS deck must pass on the routed block. gcd's timing is the flow's own, at one corner and with its own SDC, and is not judged. `make gcdchecks` runs the four checks alone on the last routed gcd, with their outputs under `build/gcd`.

| figure | DDS block | gcd |
|---|---|---|
| design | `block/dds`, this project's | the flow's `designs/src/gcd` |
| clock period | 1.74 ns, the block's target | 2.8 ns, gcd's own SDC |
| die and core area | 19559 and 9526 um2 | 34659 and 22219 um2 |
| instances other than fill and decaps, and the flow's utilisation | 251, 44.8% | 585, 29.5% |
| av_tap, av_tiehi, av_tielo | 67, 1, 4 | 143, 37, 4 |
| av_spare_x2n2, av_antenna_2 | 4, 11 | 4, 36 |
| av_decap_24, av_decap_12, av_decap_6, and the kit's sg13g2_decap_4, all placed after detailed routing | 70, 48, 48, 41 | 247, 91, 139, 87 |
| wire length and vias after detailed routing | 3116 um, 842 | 9691 um, 2219 |
| violations after detailed routing | 0 | 0 |
| markers of the kit's DRC deck | none in signoff's drc | none (`checks/block_drc.py`) |
| avrow signal pins, and the least on-grid access points of one | 44, 2 | 105, 2 |
| the kit's LVS deck | match, 2787 devices | match, 4622 devices |
| worst setup and hold slack in the flow's own report | 0.116 and 0.051 ns, slow corner | 0.544 and 0.306 ns, typical corner, not judged |

Both columns come from the flow's reports and the checks' output of `make block`, `make blocklvs`, `make access` and `make gcd` on 8 cores on 2026-12-21, run on commit 7215a48 with the include and its hooks in place, before they were committed. The decap counts and the LVS deck's device counts are those of the same commands on the tree of commit 5e0c18e, with the decaps placed after routing; the wire lengths and via counts were the same there, and the other rows were not read again. Synthesis gives gcd one av_tiehi, and the flow's `repair_tie_fanout` then gives each of its loads a tie of its own, 37 in all.

The kit's DRC deck runs each rule table as a part of its own, one KLayout process each, `--mp` parts at once, and merges their reports into one. When a part's KLayout fails, the deck writes the exception to its run log (`drc_run_<time>.log`), merges the other parts' reports, prints its pass and exits with 0. `checks/block_drc.py` therefore reads the run log and each part's own log as well as the report. It fails, naming the part and its exit status (`the deck's part sg13g2_maximal crashed (exit status 11)`), on every exception in the run log, and on every failed part in the deck's standard error, where the deck reports it when it runs its parts one at a time. It also fails when a part's log ends before its completion line and the run log holds no line for it, when the run log is missing, cut short or holds a line that does not parse, when the extra rules did not run, and when the folder holds other than one report. A crash is never read as a pass, and the deck is never run again to get one.

Unless told otherwise, the deck gives every part as many threads as the machine has cores, so on 8 cores the check ran eight parts at once with eight threads each. KLayout 0.30.8 then crashed now and then in the extra rules (`sg13g2_maximal`, signal 11), and once it hung there, with three worker threads looping in a set insertion of its deep-mode region processing until the process was stopped with SIGKILL after 19.5 minutes. The check itself was run on the GDS of `make gcd` at commit aeebdf6, the settings in turn, on 8 cores shared with other runs, two of `.ci/run` among them (a load average of 2.3 to 20.7 at the end of a run), on 2026-12-21.

| parts at once, threads in each | runs | crashed | hung | deck's time of a passing run, median and range |
|---|---|---|---|---|
| 8, 8 (the deck's default here, and the check's setting before) | 10 | 3 | 1 | 81 s, 56 to 96 s |
| 8, 2 | 10 | 2 | 0 | 77 s, 63 to 145 s |
| 8, 1 | 20 | 0 | 0 | 68 s, 56 to 106 s |

The extra rules take about 70 s at every setting and set the deck's time, so more threads gain nothing on a block of this size. The check gives each part one thread (`--threads`, 1 by default), and `make gcd` runs its parts `JOBS` at once. Twenty clean runs show that crashes at this setting are rare, not that none can occur, and a crash would still fail the check by name. Like the project's other checks it has no time limit, so a hang would be stopped by CI's own limit. In `.ci/run` at commit e4dedac the deck took 86.8 s with this setting.

## Figures

| figure | value | run |
|---|---|---|
| drawing a cell to GDS and LEF | 0.05 ms (av_tap) to 127 ms (av_spare_x2n2, routed) | `make bench` on 8 cores, 20 rounds each, 2026-12-19 |
| one tap check | about 9 s | `make tapcheck` on 8 cores |
| the antenna check of the eight cells, their extraction included | 3.4 s | `make antennacheck` on 8 cores shared with a signoff run, 2026-12-20 |
| the decap frequency bench, four cells in two forms with their extraction | 5.5 s | `make decapfreq` on 8 cores shared with a signoff run, 2026-12-20 |
| the block LVS check, the kit's deck on the routed DDS block | 14 s, 13 s of it the deck's run, and the deck's run 17 s in CI | `make blocklvs` on 8 cores, 2026-12-20, and `.ci/run` at commit c8f2e21 |
| `make lib` on a clean clone, five cells at three corners (33 ngspice runs) | 213 s, 21 min of CPU, of which about 6 min is the release build of avrow | 8 cores, 2026-12-20, commit 8b506b2, crates from an existing cargo folder; the rebuilt Liberty and specify block were byte for byte the committed ones |
| `make corners`, the extraction and the 45 runs of the three 1.5 V corners, avrow already built | 93 s, 10.4 min of CPU | 8 cores, 2026-12-21, the tree of commit 2d85ac6 with the datasheets' bench figures added, before it was committed; the rebuilt Liberty was byte for byte the committed |
| `tests/test_request_lines.py`'s clean copy: avrow's own crates rebuilt, `make lib CORNERS=nokit`, `make lib CORNERS=typ,slow` and `make corners` | 197 s, 20.4 min of CPU | 8 cores, 2026-12-21, the tree of commit 2d85ac6 before it was committed |
| `make lib` with avrow already built, the extraction and the 33 runs | 158 s, 15.1 min of CPU | 8 cores shared with other runs, 2026-12-20, the tree of commit 8b506b2 before it was committed |
| `make block-synth`, the DDS block's synthesis | 8.4 s | 8 cores, 2026-12-20, commit 6f42789 |
| `make block`, the DDS block from synthesis to the routed and streamed layout | 85 s, 1.8 min of CPU | 8 cores, 2026-12-20, commit de37500 |
| `make access`, the block's pin access | 11 s, one thread | 8 cores, 2026-12-20, commit de37500 |
| `make block` at the clock target of 1.74 ns | 114 s, 2.7 min of CPU | 8 cores shared with a run of `make twin`, 2026-12-21, the tree of commit 29744db before it was committed |
| `make sta`, the clock target | 0.7 s | 8 cores, 2026-12-21, commit 29744db |
| `make twin`, the kit-only twin from synthesis to the streamed layout | 157 s | 8 cores shared with other runs, 2026-12-21, the tree of commit 29744db before it was committed |
| `make twintable`, both blocks at three corners, their power and five decap benches | 68 s | 8 cores, 2026-12-21, commit 29744db |
| `make gcd`, the flow's gcd design with the include, from synthesis to the streamed layout | 224 s, then the kit's DRC deck 182 s in one part, and 134 s in eight parts beside a run of `make test`; the flow 137 s in `.ci/run` | 8 cores shared with other runs, 2026-12-21, commit 7215a48 with the include in place, before it was committed, and `.ci/run` at commit cc93124 |
| the kit's DRC deck in `make gcd`, eight parts at once with one thread each | 86.8 s, and 56 to 106 s in 20 runs of the check | `.ci/run` on 8 cores, 2026-12-21, commit e4dedac, and the counts under gcd |
| `make pcelltest`, 63 checks, 15 of them PCell variants against the command line's GDS | 25 s | 8 cores shared with a run of `.ci/run`, 2026-12-21, the tree of commit cc93124 with the start-up macro added, avrow already built |
| `signoff run signoff/dds.toml --record` at 1.74 ns, the whole run | 647 s | 8 cores, 2026-12-21, commit 29744db |
| `signoff run signoff/dds.toml`, its faults check alone (two planted RTL faults and two that rebuild the block) | 395 s and 504 s | `.ci/run` on 8 cores, 2026-12-20, commits 4bfdaa9 and 8d0cafa |
| the same with the block LVS fault, a third that rebuilds the block | 564 s | `.ci/run` on 8 cores, 2026-12-20, commit c8f2e21 |
| `.ci/run` on a clean clone with an empty HOME, with the library's Liberty built, judged and compared at six corners, its benches' table and the request lines of `make lib` and `make corners` | 1721 s | 8 cores, 2026-12-21, commit 67cd4cc, verdicts SIGNOFF OPEN for the library with every open item on the pending list (liberty 205 of 205 and arcs 336 of 336 items over the six corners) and SIGNOFF PASS for the DDS block, faults 4 of 4 and 5 of 5 |
| `.ci/run` on a clean clone with an empty HOME, with the decaps placed after detailed routing in the DDS block, its twin and gcd | 1447 s | 8 cores, 2026-12-21, commit c3ed5c2, verdicts SIGNOFF OPEN for the library with every open item on the pending list and SIGNOFF PASS for the DDS block, faults 4 of 4 and 5 of 5 |
| `.ci/run` on a clean clone with an empty HOME, with the deck's crash read and one thread in each of its parts | 1256 s | 8 cores shared with the crash counts under gcd, 2026-12-21, commit e4dedac, verdicts SIGNOFF OPEN for the library with every open item on the pending list and SIGNOFF PASS for the DDS block |
| `.ci/run` on a clean clone with an empty HOME, with `make gcd` and the PCell tests added | 2051 s | 8 cores, 2026-12-21, commit cc93124, verdicts SIGNOFF OPEN for the library with every open item on the pending list and SIGNOFF PASS for the DDS block |
| `.ci/run` on a clean clone with an empty HOME, with the block at its clock target, its twin and the table of both | 1635 s | 8 cores, 2026-12-21, commit 8b433d1, verdicts SIGNOFF OPEN for the library with every open item on the pending list and SIGNOFF PASS for the DDS block |
| `.ci/run` on a clean clone with an empty HOME, the block's place and route, pin access, block LVS and both sign-offs included | 1269 s | 8 cores, 2026-12-20, commit c8f2e21, verdicts SIGNOFF OPEN for the library with every open item on the pending list and SIGNOFF PASS for the DDS block; commits 4bfdaa9 and 8d0cafa, before the block LVS check, took 1002 s and 1104 s, and commit a43f933, before the block was routed, 494 s |
