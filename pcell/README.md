# avrow PCell library

The KLayout library `avrow` offers the row cells as PCells. A PCell runs the avrow tool with its parameters in a temporary folder, reads the GDS that the tool writes and copies every shape and text of it into the variant, so a PCell and `avrow cell` on the command line give the same layout. No geometry is drawn in Python and the temporary folder is removed after each run.

## Loading

From the repository root, in KLayout 0.30:

```
klayout -zz -r pcell/avrow_lib.py
```

registers the library. A script then places a cell with

```
ly = pya.Layout(); ly.create_cell("AvDecap", "avrow", {"sites": "12"})
```

KLayout accepts `-r` once only, so a batch job loads the library with `-rm`, which may be repeated, and gives its own script with `-r`:

```
klayout -b -rm pcell/avrow_lib.py -r script.py
```

The application is started the same way, with `klayout -rm pcell/avrow_lib.py`. To have the library at every start, add the `pcell` folder to `KLAYOUT_PATH` (for example `KLAYOUT_PATH=$HOME/.klayout:/path/to/avrow/pcell`), and KLayout runs the autorun macro `pcell/pymacros/avrow.py`, which loads `avrow_lib.py`. This was tried with `klayout -zz`, which runs autorun macros as the application does. Batch mode (`-b`) skips autorun macros, so a batch job still needs `-rm`. This was run with KLayout 0.30.8 under Xvfb, where a script in the running application found the library `avrow`, placed AvTie from it and had a bad AvTap refused as below. The script finds the repository from its own path, so it can be given from any working folder.

KLayout runs all of its `-r` and `-rm` scripts in one namespace. To keep the cache apart from a caller's names, the script loads itself as the Python module `avrow_lib` and registers the library from there.

## PCells

Every parameter is a string, as in the kit's own PCells. Space around a value is ignored.

| PCell | parameter | values | default | command line |
|---|---|---|---|---|
| AvTap | `sites` | 2 to 3 | 3 | `avrow cell tap --sites N` |
| AvTie | `level` | `hi` or `lo` | `hi` | `avrow cell tiehi`, `avrow cell tielo` |
| AvDecap | `sites` | 5 to 45 | 12 | `avrow cell decap --sites N` |
| AvSpare | none | | | `avrow cell spare` |
| AvAntenna | `w`, `l` | both empty, or `w` 0.48 to 21.39 um and `l` 0.48 to 1.08 um on the 5 nm grid | both empty | `avrow cell antenna`, `avrow cell antenna --w W --l L` |

AvAntenna with both `w` and `l` empty is av_antenna_2, the largest diode that two sites hold. With both given it is the diode of that size in the fewest sites that hold it. Giving only one of the two is an error.

A variant's cell carries the name that the tool gives the cell (av_decap_12, av_antenna_3_w1p20_l0p80). AvTap is av_tap at 3 sites and av_tap_2 at 2, so a layout that holds both writes each under its own name.

The ranges are the library's own copy of the tool's. The tests draw both ends of every range with the library and with the command line.

## The binary

The library runs `target/release/avrow` under the repository root (`make avrow` builds it), or the file that the environment variable `AVROW_BIN` names. `AVROW_BIN` is read each time the tool is run. The tool is given `--tech` and `--cells` as absolute paths to the repository's `tech/sg13g2.toml` and `cells`, and its temporary folder is made under `TMPDIR`.

When no executable file is found, placing a cell fails with

```
avrow: no executable binary at /path/to/target/release/avrow (build it with make avrow or set AVROW_BIN)
```

naming the path that was tried. A run of the tool that fails gives the tool's own message, and a GDS that KLayout cannot read is an error naming the file.

## Cache

Each variant is drawn once in a KLayout session. The cell that the tool draws is kept, keyed by the tool's arguments, in the module `avrow_lib` until KLayout exits, so every instance of a variant and every layout that uses it share one run. Spellings that give the same arguments share it too (`12` and ` 12 `, `1.2` and `1.20`). A tool rebuilt during a session is not run again for the variants already drawn, so KLayout must be restarted after `make avrow`.

## Bad parameters

A bad parameter makes `create_cell` raise. Nothing is added to the layout or to the library, and the tool is not run. The caller sees a `RuntimeError` whose first line names the PCell, the parameter, its range and the value given:

```
ValueError: AvDecap: sites must be a whole number from 5 to 45, not '46' in PCellDeclaration.cell_name
```

The other messages read `AvTap: sites must be a whole number from 2 to 3`, `AvTie: level must be hi or lo`, `AvAntenna: w must be a length from 0.48 to 21.39 um on the 5 nm grid`, `AvAntenna: l must be a length from 0.48 to 1.08 um on the 5 nm grid`, and, for one of `w` and `l` alone, `AvAntenna: w and l must be given together, or both left empty for av_antenna_2` with both ranges. Lines of KLayout's traceback follow the first line. A missing binary or a failed tool run raises in the same way.

The check is made where KLayout names the variant, because KLayout 0.30.8 and the klayout module 0.30.12 pass on an exception raised there and catch one raised in `produce` or `coerce_parameters`. A caught exception is printed as an `ERROR` line on the log, and `create_cell` returns a variant with no shapes, the message as a text on the layout's error layer and an empty cell name. A GDS written with such a cell read back without it in 0.30.8 and was refused by the reader of 0.30.12. These runs used a small test PCell, not this library. What the application's instance dialog shows for a bad value has not been tried.

## Pictures

Each PCell at its defaults, in the colours of the kit's layer properties (`sg13g2.lyp`), at 110 pixels per um:

| AvTap | AvTie | AvDecap | AvAntenna |
|---|---|---|---|
| ![AvTap](pictures/AvTap.png) | ![AvTie](pictures/AvTie.png) | ![AvDecap](pictures/AvDecap.png) | ![AvAntenna](pictures/AvAntenna.png) |

![AvSpare](pictures/AvSpare.png)

The pictures are generated files. They were made by `klayout -b -rm pcell/avrow_lib.py -r pcell/pictures.py` from the repository root, with `PDK_ROOT` set, on the tree of commit 7215a48 with the PCell library added before it was committed, and each PNG names that command in a `tEXt` chunk.

## Tests

`make pcelltest` runs `tests/pcell/run.py`, which starts KLayout in batch mode and fails on any failed check, or when KLayout, the binary or a GDS cannot be found or read. It writes under `build/pcell` only.

| check | passes when |
|---|---|
| command line | `avrow cell` draws each variant of `tests/cases/pcell/variants.json` into `build/pcell/cli` |
| loading | `klayout -zz -r pcell/avrow_lib.py` exits 0 and prints no `ERROR` |
| start-up | `klayout -zz` with `KLAYOUT_PATH` naming `pcell` has the library and places AvTie, and with an empty folder there it has none |
| equality | each variant's PCell has the command line's cell name, box, layers, texts and shape count on each layer, and an empty XOR on each layer |
| the create_cell line | the line above, run as written, gives a non-empty av_decap_12 |
| bad parameters | each row of `tests/cases/pcell/bad_parameters.json` raises with the PCell, parameter and range in its message, leaves no cell or layer and runs no tool |
| names | AvTap at 2 and at 3 sites in one layout write a GDS whose cells are av_tap_2 and av_tap, with no `av_tap$1` |
| cache | a variant placed twice, again in a second layout, spelt differently and after a library refresh runs the tool once, and no variant of the session runs it twice |
| temporary folders | none is left under the session's `TMPDIR` |
| missing binary | a copy of the library in a tree without `target` names the default path, and an `AVROW_BIN` that does not exist is named |
| failing binary | stand-in binaries that fail or write a GDS that does not read make `create_cell` raise with the tool's message or the file |

The tool runs are counted outside the library. The session's `AVROW_BIN` is a shell script that appends its arguments to `build/pcell/runs.log` and then runs the real binary. The variants cover AvDecap at 5, 6, 12, 24 and 45 sites, AvTap at 2 and 3 sites and at its default, AvTie at both levels, AvSpare, and AvAntenna at its default, at 1.2 by 0.8 um and at both ends of its range. The whole target took 13 to 16 s on 8 cores with the binary already built, before the start-up checks were added, and 25 s with them beside a run of `.ci/run` (2026-12-21).
