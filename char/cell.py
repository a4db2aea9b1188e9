#!/usr/bin/env python3
import argparse
import json
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import datasheet  # noqa: E402
import figures  # noqa: E402
import liberty  # noqa: E402
from characterise import ROOT, CharError  # noqa: E402


def library_cells(config=ROOT / "signoff" / "avrow.toml"):
    try:
        return tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharError(f"cannot read the library's cells from {config}: {error}")


def extraction_config(name, folder, work):
    """a configuration of the one cell, for signoff extract, whose match needs a schematic"""
    schematic = folder / f"{name}.cdl"
    if not schematic.is_file():
        raise CharError(f"{name} is not a cell of signoff/avrow.toml, and {folder} holds no {name}.cdl "
                        "to extract it against")
    config = work / "extract.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text("\n".join([
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        "[library]",
        f"cells = [{json.dumps(name)}]",
        f"layout = {json.dumps(str(folder / '{cell}.gds'))}",
        f"schematic = {json.dumps(str(folder / '{cell}.cdl'))}",
        f"lef = [{json.dumps(str(folder / '{cell}.lef'))}]",
    ]) + "\n")
    return config


def characterise_cell(name, corner, folder, jobs, run=None):
    for view in (f"{name}.gds", f"{name}.lef"):
        if not (folder / view).is_file():
            raise CharError(f"{folder / view} is missing")
    work = folder / f".char-{name}-{corner}"
    if work.exists():
        shutil.rmtree(work)
    netlists = work / "netlists"
    config = None if name in library_cells() else extraction_config(name, folder, work)
    characterise.extract([name], folder, netlists, work / "extract", jobs, config)
    cell, = characterise.load_cells([name], folder, netlists)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        list(pool.map(lambda deck: characterise.run_job(cell, corner, deck, work / "runs"), cell.decks()))
    stated = figures.measure(cell, corner, work / "runs" / corner / name / "figures")

    # both files are made in the work folder and moved in together
    library = work / f"{name}_{corner}.lib"
    sheet = work / f"{name}.md"
    characterise.write_liberty([cell], corner, work / "runs", library)
    run = f"`{run}`" if run else f"`avrow cell --corner {corner}`"
    try:
        datasheet.write(name, [library], None, sheet, run=run,
                        figures=(corner, stated, figures.method(cell)) if stated else None)
    except (datasheet.DatasheetError, CharError, liberty.LibertyError) as error:
        raise CharError(f"datasheet of {name}: {error}")
    os.replace(library, folder / library.name)
    os.replace(sheet, folder / sheet.name)
    shutil.rmtree(work)


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Characterise one cell drawn into a folder and write its Liberty and datasheet there.")
    commands = parser.add_subparsers(dest="command", required=True)

    corners = commands.add_parser("corners", help="print the full names of the corners given")
    corners.add_argument("corners")

    cell = commands.add_parser("cell", help="extract, characterise and write Liberty and a datasheet for one cell")
    cell.add_argument("--cell", required=True)
    cell.add_argument("--corner", required=True)
    cell.add_argument("--dir", required=True, type=Path, help="the folder holding CELL.gds and CELL.lef")
    cell.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    cell.add_argument("--run", help="the command that drew the cell, for the datasheet")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        if args.command == "corners":
            print(" ".join(characterise.corner_names(args.corners)))
        else:
            characterise_cell(args.cell, characterise.corner_names(args.corner)[0], args.dir.resolve(), args.jobs, args.run)
    except CharError as error:
        print(f"cell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
