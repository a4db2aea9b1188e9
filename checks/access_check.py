#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from text_input import InputError, read_text

TOLERANCE = Decimal("0.0005")
NUMBER = re.compile(r"-?\d+(\.\d+)?")
TRACK = re.compile(r"(m1|m2)=(-?\d+)")
COUNT = re.compile(r"\d+")


class TechError(Exception):
    pass


@dataclass
class Grid:
    metal1_pitch: Decimal
    metal2_pitch: Decimal
    height: Decimal
    top_track: int
    # half sizes of a Via1 landing on Metal1, endcaps along x
    landing_x: Decimal
    landing_y: Decimal


@dataclass
class Point:
    pin: str
    x: Decimal
    y: Decimal
    metal1: int
    metal2: int
    label: str
    line: int


@dataclass
class PinLine:
    count: int
    line: int


@dataclass
class Report:
    path: Path
    cell: str
    width: Decimal
    height: Decimal
    points: list = field(default_factory=list)
    pin_lines: dict = field(default_factory=dict)


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def read_tech(path):
    try:
        data = tomllib.loads(read_text(path, "tech file"), parse_float=Decimal)
    except InputError as error:
        raise TechError(str(error))
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"tech file {path} is not valid TOML ({error})")

    values = []
    for table, key in (("metal1", "pitch"), ("metal2", "pitch"), ("site", "height"),
                       ("rules", "V1.a"), ("rules", "V1.c"), ("rules", "V1.c1")):
        section = data.get(table)
        value = section.get(key) if isinstance(section, dict) else None
        if value is None:
            raise TechError(f"tech file {path} has no [{table}] {key}")
        if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
            raise TechError(f"[{table}] {key} in {path} is not a number")
        value = Decimal(value)
        if not value.is_finite() or value <= 0:
            raise TechError(f"[{table}] {key} in {path} is not a positive number")
        values.append(value)
    metal1_pitch, metal2_pitch, height, via, side, end = values

    # the rail tracks are counted down from the top, which only works on a whole number of pitches
    top_track = int((height / metal1_pitch).to_integral_value())
    if abs(height - top_track * metal1_pitch) > TOLERANCE:
        raise TechError(f"site height {height} in {path} is not a whole number of Metal1 pitches ({metal1_pitch})")
    return Grid(metal1_pitch, metal2_pitch, height, top_track, via / 2 + end, via / 2 + side)


def read_lef(path, cell, faults):
    """Signal pins of the cell's macro and their Metal1 rectangles."""
    try:
        text = read_text(path, "LEF")
    except InputError as error:
        faults.append(str(error))
        return None
    words = []
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        found = line.replace(";", " ; ").split()
        words += found
        lines += [number] * len(found)
    pins = {}
    inside = False
    pin = use = layer = None
    rects = []
    index = 0
    while index < len(words):
        word = words[index]
        if word in ("MACRO", "PIN", "USE", "LAYER") and index + 1 == len(words):
            faults.append(f"{path} line {lines[index]}: the LEF ends after {word}")
            return None
        if word == "MACRO":
            inside = words[index + 1] == cell
        elif inside and word == "PIN":
            pin, use, layer, rects = words[index + 1], None, None, []
        elif inside and pin and word == "USE":
            use = words[index + 1]
        elif inside and pin and word == "LAYER":
            layer = words[index + 1]
        elif inside and pin and word == "RECT" and layer == "Metal1":
            try:
                rect = tuple(Decimal(v) for v in words[index + 1:index + 5])
            except ArithmeticError:
                rect = ()
            if len(rect) != 4 or not all(value.is_finite() for value in rect):
                faults.append(f"{path} line {lines[index]}: a RECT of pin {pin} does not parse")
                return None
            rects.append(rect)
        elif inside and pin and word == "END" and index + 1 < len(words) and words[index + 1] == pin:
            if use == "SIGNAL":
                pins[pin] = rects
            pin = None
        elif inside and word == "END" and index + 1 < len(words) and words[index + 1] == cell:
            return pins
        index += 1
    faults.append(f"{path}: no macro {cell}")
    return None


def covered(box, rects):
    """Whether the union of rects covers box whole."""
    x0, y0, x1, y1 = box
    clipped = [(max(a, x0), max(b, y0), min(c, x1), min(d, y1)) for a, b, c, d in rects
               if a < x1 and c > x0 and b < y1 and d > y0]
    xs = sorted({x0, x1, *(v for r in clipped for v in (r[0], r[2]))})
    ys = sorted({y0, y1, *(v for r in clipped for v in (r[1], r[3]))})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            x, y = (left + right) / 2, (bottom + top) / 2
            if not any(a <= x <= c and b <= y <= d for a, b, c, d in clipped):
                return False
    return True


def check_lef(report, pins, grid, faults):
    for pin in pins:
        if pin not in report.pin_lines:
            faults.append(f"no pin line: {report.cell} {pin} is a signal pin of the LEF but has no pin line ({report.path})")
    for point in report.points:
        if point.pin not in pins:
            faults.append(f"not in LEF: {point.label}, the LEF has no signal pin {point.pin} ({report.path} line {point.line})")
            continue
        box = (point.x - grid.landing_x, point.y - grid.landing_y, point.x + grid.landing_x, point.y + grid.landing_y)
        if not covered(box, pins[point.pin]):
            faults.append(f"landing outside the pin: {point.label}, the Via1 landing is not inside the LEF's "
                          f"Metal1 of {point.pin} ({report.path} line {point.line})")


def read_lines(path, faults):
    try:
        text = read_text(path, "report")
    except InputError as error:
        faults.append(str(error))
        return None

    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), 1) if line.strip()]
    if not lines:
        faults.append(f"{path}: empty report")
        return None
    return lines


def parse_cell(path, lines, faults):
    cell_lines = [(number, fields) for number, fields in lines if fields[0] == "cell"]
    if not cell_lines:
        faults.append(f"{path}: no cell line")
        return None
    if len(cell_lines) > 1:
        numbers = " and ".join(str(number) for number, _ in cell_lines)
        faults.append(f"{path}: {len(cell_lines)} cell lines (lines {numbers})")
        return None

    number, fields = cell_lines[0]
    where = f"{path} line {number}"
    if number != lines[0][0]:
        faults.append(f"{where}: the cell line is not the first line")
    if len(fields) != 4:
        faults.append(f"{where}: cell line has {len(fields)} fields, 4 expected")
        return None
    sizes = []
    for text, key in zip(fields[2:], ("width", "height")):
        name, _, value = text.partition("=")
        if name != key or not NUMBER.fullmatch(value) or Decimal(value) <= 0:
            faults.append(f"{where}: expected {key}= and a positive size, found {text!r}")
            return None
        sizes.append(Decimal(value))
    return Report(path, fields[1], *sizes)


def parse_point(report, fields, number, where, faults):
    if len(fields) != 7:
        faults.append(f"{where}: point line has {len(fields)} fields, 7 expected")
        return
    _, cell, pin, x, y, metal1, metal2 = fields
    if cell != report.cell:
        faults.append(f"{where}: point of cell {cell} in the report of {report.cell}")
        return
    for name, value in (("x", x), ("y", y)):
        if not NUMBER.fullmatch(value):
            faults.append(f"{where}: {name} {value!r} is not a number")
            return
    tracks = {}
    for key, text in (("m1", metal1), ("m2", metal2)):
        match = TRACK.fullmatch(text)
        if not match or match.group(1) != key:
            faults.append(f"{where}: expected {key}= and a track index, found {text!r}")
            return
        tracks[key] = int(match.group(2))
    label = f"{cell} {pin} {x} {y}"
    report.points.append(Point(pin, Decimal(x), Decimal(y), tracks["m1"], tracks["m2"], label, number))


def parse_pin(report, fields, number, where, faults):
    if len(fields) != 4:
        faults.append(f"{where}: pin line has {len(fields)} fields, 4 expected")
        return
    _, cell, pin, count = fields
    if cell != report.cell:
        faults.append(f"{where}: pin of cell {cell} in the report of {report.cell}")
        return
    if not COUNT.fullmatch(count):
        faults.append(f"{where}: point count {count!r} is not a whole number")
        return
    if pin in report.pin_lines:
        first = report.pin_lines[pin].line
        faults.append(f"repeated pin line: {cell} {pin} ({report.path} lines {first} and {number})")
        return
    report.pin_lines[pin] = PinLine(int(count), number)


def read_report(path, faults):
    lines = read_lines(path, faults)
    if lines is None:
        return None
    report = parse_cell(path, lines, faults)
    if report is None:
        return None

    for number, fields in lines:
        where = f"{path} line {number}"
        keyword = fields[0]
        if keyword == "cell":
            continue
        if keyword == "point":
            parse_point(report, fields, number, where, faults)
        elif keyword == "pin":
            parse_pin(report, fields, number, where, faults)
        else:
            faults.append(f"{where}: unknown keyword {keyword!r}")
    return report


def check_point(report, point, grid):
    where = f"({report.path} line {point.line})"
    faults = []
    if not (-TOLERANCE <= point.x <= report.width + TOLERANCE and -TOLERANCE <= point.y <= report.height + TOLERANCE):
        size = f"{report.width:.3f} x {report.height:.3f} um"
        return [f"outside: {point.label}, beyond the {size} cell {where}"]

    on_track = {}
    for axis, value, pitch, layer, key, given in (
        ("x", point.x, grid.metal2_pitch, "Metal2", "m2", point.metal2),
        ("y", point.y, grid.metal1_pitch, "Metal1", "m1", point.metal1),
    ):
        track = int((value / pitch).to_integral_value())
        offset = abs(value - track * pitch)
        if offset > TOLERANCE:
            faults.append(f"off track: {point.label}, {axis} is {offset.normalize():f} um from "
                          f"{layer} track {track} at {track * pitch:.3f} {where}")
            continue
        on_track[axis] = track
        if given != track:
            faults.append(f"track index: {point.label}, {key}={given} but {axis} is on {layer} track {track} {where}")

    column = on_track.get("x")
    if column == 0:
        faults.append(f"edge track: {point.label}, Metal2 track 0 is the left edge {where}")
    elif column is not None and abs(point.x - report.width) <= TOLERANCE:
        faults.append(f"edge track: {point.label}, Metal2 track {column} is the right edge {where}")

    row = on_track.get("y")
    rails = {
        0: "under the bottom rail",
        1: "next to the bottom rail",
        grid.top_track - 1: "next to the top rail",
        grid.top_track: "under the top rail",
    }
    if row in rails:
        faults.append(f"rail track: {point.label}, Metal1 track {row} is {rails[row]} {where}")
    return faults


def check_report(report, grid, faults):
    if abs(report.height - grid.height) > TOLERANCE:
        faults.append(f"height: {report.cell} is {report.height:.3f} um high, "
                      f"the site is {grid.height:.3f} um ({report.path})")

    pins = {}
    seen = {}
    for point in report.points:
        faults.extend(check_point(report, point, grid))
        key = (point.x, point.y)
        if key in seen:
            other = seen[key]
            where = f"({report.path} lines {other.line} and {point.line})"
            if other.pin == point.pin:
                faults.append(f"repeated point: {point.label} {where}")
            else:
                faults.append(f"shared point: {report.cell} {other.pin} and {point.pin} at {point.x:.3f} {point.y:.3f} {where}")
            continue
        seen[key] = point
        pins.setdefault(point.pin, []).append(point)

    # report order places a pin by its pin line or, lacking one, by its first point
    order = {pin: pin_line.line for pin, pin_line in report.pin_lines.items()}
    for pin, points in pins.items():
        order.setdefault(pin, points[0].line)

    counts = []
    for pin in sorted(order, key=order.get):
        found = len(pins.get(pin, []))
        pin_line = report.pin_lines.get(pin)
        if pin_line is None:
            faults.append(f"no pin line: {report.cell} {pin} has {plural(found, 'point')} but no pin line ({report.path})")
        elif pin_line.count != found:
            faults.append(f"pin count: {report.cell} {pin} is given {pin_line.count} on line {pin_line.line} "
                          f"but has {plural(found, 'point')} ({report.path})")
        if found < 2:
            faults.append(f"few points: {report.cell} {pin} has {plural(found, 'point')}, at least 2 are needed ({report.path})")
        counts.append((found, order[pin], report.cell, pin))
    return counts


def check(paths, grid, lef_folder=None):
    faults = []
    pins = []
    cells = {}
    for index, path in enumerate(paths):
        report = read_report(path, faults)
        if report is None:
            continue
        if report.cell in cells:
            faults.append(f"repeated cell: {report.cell} in {cells[report.cell]} and {path}")
        cells.setdefault(report.cell, path)
        if lef_folder is not None:
            lef_pins = read_lef(lef_folder / f"{report.cell}.lef", report.cell, faults)
            if lef_pins is not None:
                check_lef(report, lef_pins, grid, faults)
        for found, line, cell, pin in check_report(report, grid, faults):
            pins.append((found, index, line, cell, pin))

    summary = f"access: {plural(len(cells), 'cell')}, {plural(len(pins), 'pin')}"
    if pins:
        found, _, _, cell, pin = min(pins)
        summary += f", least {plural(found, 'point')} ({cell} {pin})"
    return faults, summary


def main():
    parser = argparse.ArgumentParser(description="Check the Via1 access points in avrow's cell access reports.")
    parser.add_argument("--tech", required=True, type=Path, help="the library's tech file (tech/sg13g2.toml)")
    parser.add_argument("--lef", type=Path, metavar="DIR",
                        help="folder of the cells' LEF: every signal pin needs a pin line, and every point's "
                             "landing must lie in its pin's Metal1")
    parser.add_argument("reports", nargs="+", type=Path, metavar="REPORT", help="access report of one cell")
    args = parser.parse_args()

    try:
        grid = read_tech(args.tech)
    except TechError as error:
        print(f"access check: {error}", file=sys.stderr)
        return 2

    try:
        faults, summary = check(args.reports, grid, args.lef)
    except Exception as error:
        faults, summary = [f"access check crashed: {type(error).__name__}: {error}"], None

    for fault in faults:
        print(fault)
    if summary:
        print(summary)
    if faults:
        print("ACCESS FAIL")
        return 1
    print("ACCESS PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
