#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import liberty  # noqa: E402
from characterise import CharError  # noqa: E402
from specify import POINT  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bench_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SITE = (0.48, 3.78)
MARKS = ("dont_touch", "dont_use", "is_decap_cell")
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


class DatasheetError(Exception):
    pass


def kit_sizes(names):
    lef = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    sizes = {}
    for name in names:
        width, height, _ = characterise.read_lef(lef, name)
        sizes[name] = (width, height)
    return sizes


def read_values(path):
    """spec/values.csv of a signoff run: row, where, value, unit, netlist."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or []):
        raise DatasheetError(f"{path} has no header row, where, value, unit")
    found = {}
    for number, record in enumerate(rows, start=2):
        if None in record or None in record.values():
            raise DatasheetError(f"{path} line {number} does not parse")
        try:
            value = float(record["value"])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: '{record['value']}' is no number")
        found.setdefault(record["row"], {})[record["where"]] = (value, record["unit"])
    return found


def limits(path=ROOT / "signoff" / "avrow.limits.toml"):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    return {spec["name"]: spec for spec in table.get("spec", [])}


def number(value, digits=4):
    return f"{value:.{digits}g}"


def kit_library(corner, kit_dir=None):
    """The kit's Liberty at the corner, or None where the kit has no such corner."""
    folder = Path(kit_dir) if kit_dir else Path(os.environ.get("PDK_ROOT", "")) / KIT_LIB
    if not folder.is_dir():
        raise DatasheetError(f"the kit's Liberty folder {folder} is missing; set PDK_ROOT")
    path = folder / f"sg13g2_stdcell_{corner}.lib"
    return liberty.read(path) if path.is_file() else None


def kit_pins(entry, kit_cells):
    """Each of our pins as (kit cell, kit pin): the cell table's kit_pins, else the first kit
    cell's pin of the same name."""
    mapping = {}
    for pin, target in entry.get("kit_pins", {}).items():
        parts = target.split()
        if len(parts) != 2 or parts[0] not in kit_cells:
            raise DatasheetError(f"kit_pins entry {pin} = '{target}' is not 'CELL PIN' of a cell in kit")
        mapping[pin] = tuple(parts)
    return mapping


def kit_pin(mapping, kit, library, pin):
    if pin in mapping:
        return mapping[pin]
    if kit and library is not None and library.find("cell", kit[0]):
        if library.one("cell", kit[0]).find("pin", pin):
            return kit[0], pin
    return None


def arc_delays(cell, pin, related, when, point=None):
    """Rise and fall delay at the table point, or None without such an arc; a table whose point
    is not the given (slew, load) fails, so that no two points are set side by side."""
    match = [t for t in cell.one("pin", pin).find("timing")
             if t.attributes["related_pin"] == related and t.attributes.get("when", "") == when]
    if len(match) != 1:
        return None
    shown = []
    for kind in ("cell_rise", "cell_fall"):
        table = match[0].one(kind)
        if point is not None and (table.index(1)[POINT[0]], table.index(2)[POINT[1]]) != point:
            raise DatasheetError(f"{cell.args[0]}'s {kind} from {related} to {pin} is not indexed at "
                                 f"{point[0]} ns and {point[1]} pF at its point {POINT}")
        shown.append(table.values()[POINT[0]][POINT[1]] * 1000)
    return f"{shown[0]:.1f} / {shown[1]:.1f}"


def renamed(when, mapping, kit_cell):
    """A when condition in the kit cell's pin names."""
    def swap(match):
        target = mapping.get(match.group(0))
        return target[1] if target and target[0] == kit_cell else match.group(0)
    return re.sub(r"[A-Za-z_][A-Za-z0-9_]*", swap, when)


def figure_table(name, entry, corners, kit_dir, values_path, bench_run, figures, spec_dir=None):
    """One table of every figure at every corner given, the kit's nearest cell beside each."""
    names = [corner for corner, _, _ in corners]
    kit = entry.get("kit", [])
    mapping = kit_pins(entry, kit)
    kits = {corner: kit_library(corner, kit_dir) if kit else None for corner in names}
    kit_cells = {corner: {cell: library.one("cell", cell) for cell in kit if library.find("cell", cell)}
                 if library is not None else {} for corner, library in kits.items()}
    rows = []

    def add(figure, unit, limit, kit_name, ours, theirs):
        shown = [value if other is None else f"{value} ({other})" for value, other in zip(ours, theirs)]
        rows.append(f"| {figure} | {unit} | {limit} | {kit_name} | " + " | ".join(shown) + " |")

    # leakage: the mean over the states, the kit's cells summed
    theirs = []
    for corner in names:
        found = kit_cells[corner]
        theirs.append(number(sum(float(found[cell].attributes["cell_leakage_power"]) for cell in kit))
                      if kit and len(found) == len(kit) else None)
    add("leakage, mean of the states", "pW", "", " + ".join(kit), [number(float(cell.attributes["cell_leakage_power"]))
                                                                     for _, _, cell in corners], theirs)
    for label, pick in (("least", min), ("greatest", max)):
        values = []
        for _, _, cell in corners:
            states = [float(group.attributes["value"]) for group in cell.find("leakage_power")]
            values.append(number(pick(states)) if states else number(float(cell.attributes["cell_leakage_power"])))
        add(f"leakage, {label} state", "pW", "", "", values, [None] * len(names))

    typical = corners[0][2]
    for pin in typical.find("pin"):
        if pin.attributes.get("direction") != "input":
            continue
        ours, theirs = [], []
        target = None
        for corner, _, cell in corners:
            capacitance = cell.one("pin", pin.args[0]).attributes.get("capacitance")
            ours.append(number(float(capacitance) * 1000) if capacitance else "")
            target = kit_pin(mapping, kit, kits[corner], pin.args[0])
            other = kit_cells[corner].get(target[0]) if target else None
            value = other.one("pin", target[1]).attributes.get("capacitance") if other and other.find("pin", target[1]) else None
            theirs.append(number(float(value) * 1000) if value else None)
        add(f"capacitance of {pin.args[0]}", "fF", "", " ".join(target) if target and any(theirs) else "", ours, theirs)

    arcs = [(pin.args[0], timing) for pin in typical.find("pin") for timing in pin.find("timing")]
    for pin_name, timing in arcs:
        related, when = timing.attributes["related_pin"], timing.attributes.get("when", "")
        ours, theirs = [], []
        target = source = None
        for corner, file, cell in corners:
            delays = arc_delays(cell, pin_name, related, when)
            if delays is None:
                raise DatasheetError(f"{file}: arc {related} to {pin_name} when '{when}' is missing")
            ours.append(delays)
            target, source = kit_pin(mapping, kit, kits[corner], pin_name), kit_pin(mapping, kit, kits[corner], related)
            other = None
            if target and source and target[0] == source[0] and target[0] in kit_cells[corner]:
                ours_table = cell.one("pin", pin_name).find("timing")[0].one("cell_rise")
                point = (ours_table.index(1)[POINT[0]], ours_table.index(2)[POINT[1]])
                other = arc_delays(kit_cells[corner][target[0]], target[1], source[1], renamed(when, mapping, target[0]),
                                   point)
            theirs.append(other)
        shown = when
        if not when and any(other is not timing and other.attributes["related_pin"] == related
                            and other.attributes.get("when") for pin, other in arcs if pin == pin_name):
            shown = "any (the slowest)"
        kit_name = f"{target[0]} {source[1]} to {target[1]}" if any(theirs) else ""
        add(f"delay {related} to {pin_name}" + (f" when {shown}" if shown else "") + ", rise / fall", "ps", "",
            kit_name, ours, theirs)

    bench_rows = entry.get("rows", [])
    measured_rows = bool(bench_rows) and (values_path or not figures)
    if measured_rows:
        specification = limits()
        found = read_values(values_path) if values_path else {}
        for row in bench_rows:
            spec = specification.get(row)
            if spec is None:
                raise DatasheetError(f"row {row} of {name} is not in the specification")
            limit = " ".join(part for part in (f"min {spec['min']}" if "min" in spec else "",
                                               f"max {spec['max']}" if "max" in spec else "") if part)
            if spec.get("stretch"):
                limit += " (stretch)"
            measured = found.get(row, {})
            bench, _, figure = spec["figure"].partition(".")
            kit_figure, kit_cell = bench_table.KIT_FIGURES.get((bench, figure), (None, ""))
            theirs = [None] * len(names)
            if spec_dir and kit_figure:
                for index, corner in enumerate(names):
                    path = Path(spec_dir) / bench / corner / "run.log"
                    try:
                        theirs[index] = number(bench_table.need(bench_table.figures(path), kit_figure, path))
                    except bench_table.TableError as error:
                        raise DatasheetError(str(error))
            add(f"{row} ({spec['figure']})", spec.get("unit", ""), limit, kit_cell if any(theirs) else "",
                [number(measured[corner][0]) if corner in measured else "not measured" for corner in names], theirs)

    table = arcs[0][1].one("cell_rise") if arcs else None
    lines = ["## Figures by corner", ""]
    text = ("Every figure at each corner, with the figure of the kit's nearest cell from the kit's own Liberty "
            "at the same corner in brackets where the kit has one.")
    if table is not None:
        slew, load = table.index(1)[POINT[0]] * 1000, table.index(2)[POINT[1]] * 1000
        text += f" Delays are read into {load:g} fF with a {slew:g} ps input transition, a point of every table."
    if bench_rows:
        text += (f" The specification's rows were measured by {bench_run} on the extracted netlists"
                 + (", and the kit's cell beside them in the same bench run." if spec_dir else ".") if measured_rows and values_path
                 else " No bench was run for this sheet." if measured_rows else "")
    lines += [text, "", "| figure | unit | limit | kit's cell | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    return lines + rows + [""]


def write(name, libraries, values_path, output, run, bench_run=None, table_path=ROOT / "char" / "cells.toml", figures=None,
          kit_dir=None, spec_dir=None):
    try:
        entry = characterise.table_entry(characterise.cell_table(table_path), name)
    except CharError:
        raise DatasheetError(f"{name} is not in {table_path}")
    corners = []
    for path in libraries:
        library = liberty.read(path)
        found = library.find("cell", name)
        if len(found) != 1:
            raise DatasheetError(f"{path} has no cell {name}")
        conditions = library.find("operating_conditions")
        if len(conditions) != 1:
            raise DatasheetError(f"{path} has no operating_conditions")
        corners.append((conditions[0].args[0], Path(path).name, found[0]))

    typical = corners[0][2]
    area = float(typical.attributes["area"])
    width = area / SITE[1]
    lines = [
        f"# {name}",
        "",
        f"Generated by `char/datasheet.py` from the Liberty written by {run}"
        + (f" and the spec values of {bench_run}." if bench_run else ".") + " Do not edit.",
        "",
        f"{name} gives {entry['about']}.",
        "",
    ]
    marks = [mark for mark in MARKS if typical.attributes.get(mark) == "true"]
    if marks:
        shown = [f"`{mark}`" for mark in marks]
        listed = shown[0] if len(shown) == 1 else ", ".join(shown[:-1]) + f" and {shown[-1]}"
        lines += [f"Its Liberty marks it {listed}.", ""]
    lines += ["## Pins", "", "| pin | direction | function |", "|---|---|---|"]
    for pin in typical.find("pin"):
        lines.append(f"| {pin.args[0]} | {pin.attributes.get('direction', '')} | {pin.attributes.get('function', '')} |")
    lines += ["| VDD | power | |", "| VSS | ground | |", ""]

    lines += ["## Size", "", "| cell | width (um) | sites | area (um2) |", "|---|---|---|---|"]
    lines.append(f"| {name} | {number(width)} | {round(width / SITE[0])} | {number(area)} |")
    kit = entry.get("kit", [])
    if kit:
        total = 0.0
        for kit_name, (kit_width, kit_height) in kit_sizes(kit).items():
            total += kit_width * kit_height
            lines.append(f"| {kit_name} (kit) | {number(kit_width)} | {round(kit_width / SITE[0])} | {number(kit_width * kit_height)} |")
        lines += ["", f"Its area is {area / total:.2f} times that of the kit's {' plus '.join(kit)}."]
    lines.append("")

    lines += figure_table(name, entry, corners, kit_dir, values_path, bench_run, figures, spec_dir)

    if entry.get("use"):
        lines += ["## Use", "", entry["use"].strip(), ""]

    if figures:
        corner, measured, method = figures
        lines += [f"## Figures at {corner}", "",
                  f"Measured by {run} on the netlist that `signoff extract` wrote, in ngspice with {method}.", "",
                  "| figure | value | unit |", "|---|---|---|"]
        lines += [f"| {figure} | {number(value)} | {unit} |" for figure, value, unit in measured]
        lines.append("")

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(f".{output.name}.new")
    temporary.write_text("\n".join(lines))
    temporary.replace(output)


def main():
    parser = argparse.ArgumentParser(description="Write a cell's one-page datasheet from Liberty and signoff's spec values.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True, nargs="+", type=Path, help="Liberty files, the typical corner first")
    parser.add_argument("--values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--spec", type=Path, help="the spec folder of that run, for the kit's figures of its benches")
    parser.add_argument("--run", required=True, help="the run that made the Liberty")
    parser.add_argument("--bench-run", help="the run that made the spec values")
    parser.add_argument("-o", "--output", required=True, type=Path)
    args = parser.parse_args()
    try:
        write(args.cell, args.lib, args.values, args.output, args.run, args.bench_run, spec_dir=args.spec)
    except (DatasheetError, characterise.CharError, liberty.LibertyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
