# avrow

avrow is a library of row infrastructure cells for the IHP SG13G2 process: well taps, tie cells, decaps, an antenna diode and spare gates. Every cell sits on the kit's `CoreSite` (0.48 x 3.78 um), abuts `sg13g2_stdcell` cells in either orientation, and offers each signal pin at least two access points where a Metal2 track crosses a Metal1 track. The layouts are drawn by `avrow`, a Rust tool, from stick descriptions and generators on the kit's site and track grid.

## Set-up

```
make        # builds avrow and draws every built cell's GDS and LEF into build/cells
make test   # cargo test, the Python unittest tests and the tap check
```

Both run from the repository root of a clean clone, with an empty HOME and nothing else set beyond what the machine gives: Rust through rustup, KLayout with its Python module for `python3`, the kit under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME`. When HOME holds no `.rustup`, the Makefile takes rustup's toolchains from the `.rustup` folder beside the cargo that PATH gives (rustup installs the two side by side); set `RUSTUP_HOME` to choose another. The first build fetches the crates that `Cargo.lock` names from crates.io into `build/cargo`, so it needs the registry once; later builds do not. The Python tests use only the standard library and the kit's `klayout` module. `.ci/run` runs the same two commands and then the sign-off.

The tool is `target/release/avrow`. Run it from the repository root: its defaults `--tech tech/sg13g2.toml` and `--cells cells` are relative to the working folder, and elsewhere it stops with a message naming the option to give.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/avrow.toml` judges the library: DRC and abutment in the kit's KLayout deck, LVS, extraction, the LEF, originality against the kit's cells, and the specification's limits in `signoff/avrow.limits.toml`. Only the last line decides. A library is signed off only when that line reads SIGNOFF PASS. Every item that does not pass yet stands in `signoff/pending` with its reason, and CI prints that list.

signoff's LVS reads the kit's `ntap1` and `ptap1` as wires, so it cannot show that av_tap really contains them. The project's tap check (`make tapcheck`, `checks/tap_check.py`) runs the kit's own KLayout LVS deck on av_tap against `cells/av_tap/av_tap.cdl` and fails unless both devices are extracted and the netlists match. A planted patch that removes the `ntap1` recognition (`tests/faults/tap_without_ntap1.patch`) is a `[[fault]]` in `signoff/avrow.toml` and must fail it.

## Cells

| cell | function | sites | area (um2) | kit's nearest cell | its area (um2) |
|---|---|---|---|---|---|
| av_tap | NWell to VDD (`ntap1`), substrate to VSS (`ptap1`) | 3 | 5.4432 | none | |
| av_tiehi | constant 1 on L_HI | 3 | 5.4432 | sg13g2_tiehi | 7.2576 |
| av_tielo | constant 0 on L_LO | 3 | 5.4432 | sg13g2_tielo | 7.2576 |

av_decap_12, av_spare_x2n2, av_decap_6, av_decap_24 and av_antenna_2 are not built yet and stand in `signoff/pending`.

The ties use two transistors. In av_tiehi a diode-connected n-channel device (0.30 um) holds the gate of a 0.90 um p-channel pull-up near VSS, and av_tielo mirrors this with a 0.30 um p-channel diode and a 0.50 um n-channel pull-down. Neither output drives a gate straight from a rail. The tap deepens both tie strips inside the cell, adds a second row of contacts on each and widens the rails over them. Its `ntap1` and `ptap1` are recognised by the kit's texts `well` and `sub!` on the TEXT layer and a Substrate shape over the p+ tie.

### Pin access

| cell | pin | access points (x, y in um) |
|---|---|---|
| av_tiehi | L_HI | (0.96, 2.52), (0.96, 2.94) |
| av_tielo | L_LO | (0.96, 0.84), (0.96, 1.26) |

These come from `avrow cell ... --report` in `make cells`. Each pin's Metal1 encloses the Via1 landing of every point, so the points are in the layout and the LEF.

## Template

`tech/sg13g2.toml` is written by `avrow tech -o tech/sg13g2.toml` (`make tech`) from the kit's technology and standard-cell LEF, the kit's DRC rule values and the platform's `make_tracks.tcl`. A test fails when it differs from a fresh read. The well and tie-strip extents are the ones most of the kit's cells draw (NWell from y = 1.75 to 4.17 um and 0.24 um past each side).

The platform's track file gives Metal1 a 0.48 um pitch and Metal2 0.42 um, which does not fit the kit's cells. avrow uses the technology LEF's pitches instead (Metal1 horizontal at 0.42 um, Metal2 vertical at 0.48 um, both from the cell origin). Access points use Metal1 tracks 2 to 7, because tracks 0, 1, 8 and 9 are too close to the rails for a Via1 landing, and never the Metal2 tracks on the cell's edges.

lef21 3.0.0-pre.2 cannot read the kit's LEF (it stops at MANUFACTURINGGRID and PROPERTYDEFINITIONS), so `avrow tech` reads the few statements it needs line by line. lef21 writes the library's LEF, and gds21 reads the kit's GDS and writes the cells'.

## Usage

```
avrow tech -o tech/sg13g2.toml [--pdk-root DIR] [--flow-home DIR]
avrow cell tap [--sites N] -o DIR [--report FILE]
avrow cell tiehi|tielo -o DIR [--report FILE]
avrow cell --help
```

`avrow cell` writes `<cell>.gds` and `<cell>.lef` into DIR, making DIR if needed, and `--report FILE` the access report: one line per distinct access point and one per pin with its count. `--sites` sets the tap's width, 2 or 3 sites; the ties have a fixed width. An unknown cell, a site count out of range, a `.sym` that does not parse (a Metal1 track repeated in a pin included), a pin with fewer than two access points, a report path that names one of the views or lies in a folder that does not exist, or a view whose place holds a folder stops the tool with an error. The views and the report are first written into a private temporary folder beside their targets and moved into place together under a lock on the folder, so a run leaves its whole set or nothing, and two runs into one folder leave a matching set from one of them.

`avrow tech` stops, naming the file, on a kit file that is missing or cut short: a LEF file must end with `END LIBRARY`, and the GDS must run whole to its end-of-library record and, where it pads, to the end of a 2048-byte block.

## Figures

| figure | value | run |
|---|---|---|
| drawing the three cells to GDS and LEF | about 0.46 ms a round | `make bench` on 8 cores, 200 rounds |
| one tap check | about 9 s | `make tapcheck` on 8 cores |
| `.ci/run` on a clean clone with an empty HOME | 89 s | 8 cores, 2026-12-19, verdict SIGNOFF OPEN with every open item on the pending list |
| `make`, then `make test`, on a clean clone with an empty HOME | 18 s (crates fetched and built), then 16 s | 8 cores, 2026-12-19 |
