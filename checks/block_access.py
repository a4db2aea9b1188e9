#!/usr/bin/env python3
import argparse
import os
import shutil
import signal
import statistics
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from text_input import InputError, read_text

PROBE = Path(__file__).with_name("block_access_probe.py")
# the probe's exit status when its own read of the database fails
PROBE_UNREADABLE = 3
# the database read alone, ahead of the probe, so that a damaged file is told from a crash of the probe
READ_TCL = """\
read_db $::env(AVROW_ACCESS_DB)
set block [ord::get_db_block]
if {$block == "NULL"} {
  puts "AVROW_ACCESS_READ no block"
} else {
  puts "AVROW_ACCESS_READ block [$block getName]"
}
"""
NEEDED = 2
ON_GRID = 0
TYPES = range(5)


class ReportError(Exception):
    pass


@dataclass
class Point:
    x: int
    y: int
    layer: str
    low: int
    high: int


@dataclass
class Pin:
    instance: str
    master: str
    name: str
    direction: str
    net: str
    box: tuple
    points: list = field(default_factory=list)
    on_grid: int = 0

    @property
    def own(self):
        return self.master.startswith("av_")


@dataclass
class Report:
    dbu: int = 0
    layers: dict = field(default_factory=dict)
    grids: dict = field(default_factory=dict)
    masters: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)


def integers(fields, line_number, what):
    try:
        return [int(value) for value in fields]
    except ValueError:
        raise ReportError(f"line {line_number}: {what} is not a whole number") from None


def parse(text, source):
    try:
        return parse_lines(text)
    except ReportError as error:
        message = str(error)
        raise ReportError(f"{source} {message}" if message.startswith("line ") else f"{source}: {message}") from None


def parse_lines(text):
    report = Report()
    pin = None
    expected = 0
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise ReportError(f"line {number}: text after END")
        kind = fields[0]
        if pin is not None and len(pin.points) < expected and kind != "AP":
            raise ReportError(f"line {number}: {pin.instance}/{pin.name} has {len(pin.points)} of its {expected} points")
        if kind == "DBU" and len(fields) == 2:
            (report.dbu,) = integers(fields[1:], number, "the unit")
        elif kind == "LAYER" and len(fields) == 4 and fields[2] in ("H", "V"):
            (level,) = integers(fields[3:], number, "the routing level")
            report.layers[fields[1]] = (fields[2], level)
        elif kind == "GRID" and len(fields) == 6 and fields[2] in ("x", "y"):
            origin, count, step = integers(fields[3:], number, "a track pattern")
            if count < 1 or step < 1:
                raise ReportError(f"line {number}: a track pattern of {count} tracks at a step of {step}")
            report.grids.setdefault((fields[1], fields[2]), []).append((origin, count, step))
        elif kind == "MASTER" and len(fields) == 3:
            (report.masters[fields[1]],) = integers(fields[2:], number, "the instance count")
        elif kind == "PIN" and len(fields) == 11:
            values = integers(fields[6:], number, "a box or point count")
            pin = Pin(*fields[1:6], box=tuple(values[:4]))
            expected = values[4]
            report.pins.append(pin)
        elif kind == "AP" and len(fields) == 6:
            if pin is None or len(pin.points) >= expected:
                raise ReportError(f"line {number}: an access point that belongs to no pin")
            x, y, low, high = integers(fields[1:3] + fields[4:], number, "a point")
            if low not in TYPES or high not in TYPES:
                raise ReportError(f"line {number}: access types {low} and {high}")
            pin.points.append(Point(x, y, fields[3], low, high))
        elif kind == "END" and len(fields) == 2:
            (count,) = integers(fields[1:], number, "the pin count")
            if count != len(report.pins):
                raise ReportError(f"line {number}: END counts {count} pins, the report has {len(report.pins)}")
            ended = True
        else:
            raise ReportError(f"line {number}: does not parse: {line.strip()}")
    last = len(text.splitlines())
    if pin is not None and len(pin.points) < expected:
        raise ReportError(f"line {last}: the report ends while {pin.instance}/{pin.name} has "
                          f"{len(pin.points)} of its {expected} points")
    if not ended:
        raise ReportError(f"line {last}: the report ends before its END line")
    if report.dbu <= 0:
        raise ReportError("the report gives no database unit")
    return report


def on_tracks(value, patterns):
    return any(
        origin <= value <= origin + (count - 1) * step and (value - origin) % step == 0
        for origin, count, step in patterns
    )


def grids_of(report, layer):
    """the coordinate and tracks of a point's low type (its own layer's preferred direction)
    and its high type (the next routing layer's)"""
    if layer not in report.layers:
        raise ReportError(f"a point on {layer}, which is no routing layer of the report")
    direction, level = report.layers[layer]
    above = [name for name, (_, other) in report.layers.items() if other == level + 1]
    if not above:
        raise ReportError(f"no routing layer above {layer}")
    upper = above[0]
    upper_direction = report.layers[upper][0]
    axes = []
    for name, way in ((layer, direction), (upper, upper_direction)):
        axis = "y" if way == "H" else "x"
        patterns = report.grids.get((name, axis))
        if not patterns:
            raise ReportError(f"no {'horizontal' if axis == 'y' else 'vertical'} tracks on {name}")
        axes.append((axis, patterns))
    return axes


def judge(report):
    """counts the on-grid points of every pin; a point counts when both its coordinates lie on
    tracks, and OpenROAD's own types for it must say the same"""
    for pin in report.pins:
        x0, y0, x1, y1 = pin.box
        pin.on_grid = 0
        for point in pin.points:
            if not (x0 <= point.x <= x1 and y0 <= point.y <= y1):
                raise ReportError(f"{pin.instance}/{pin.name}: a point at ({point.x}, {point.y}) lies outside the pin")
            (low_axis, low_tracks), (high_axis, high_tracks) = grids_of(report, point.layer)
            coordinate = {"x": point.x, "y": point.y}
            by_tracks = on_tracks(coordinate[low_axis], low_tracks) and on_tracks(coordinate[high_axis], high_tracks)
            by_types = point.low == ON_GRID and point.high == ON_GRID
            if by_tracks != by_types:
                raise ReportError(
                    f"{pin.instance}/{pin.name}: the point at ({point.x}, {point.y}) is "
                    f"{'on' if by_tracks else 'off'} the tracks, but OpenROAD's types are {point.low} and {point.high}"
                )
            pin.on_grid += by_tracks


def summary(pins):
    """(master, pin) -> instances, least, median, greatest and the instance with the least"""
    groups = {}
    for pin in pins:
        groups.setdefault((pin.master, pin.name), []).append(pin)
    rows = {}
    for key, members in sorted(groups.items()):
        counts = [pin.on_grid for pin in members]
        worst = min(members, key=lambda pin: (pin.on_grid, pin.instance))
        rows[key] = (len(members), min(counts), statistics.median(counts), max(counts), worst.instance)
    return rows


def read_pending(path):
    """access:<master>/<pin> rows of the pending list"""
    rows = {}
    for number, line in enumerate(read_text(path, "pending list").splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith("access:"):
            continue
        key = fields[0][len("access:"):]
        if key.count("/") != 1 or len(fields) < 2:
            raise ReportError(f"{path} line {number}: an access row needs the key access:<master>/<pin> and a reason")
        rows[tuple(key.split("/"))] = fields[1].strip()
    return rows


def verdict(report, masters, pending):
    """problems that fail the check, and the misses that the pending list holds"""
    problems = []
    listed = []
    own = [pin for pin in report.pins if pin.own]
    if not own:
        problems.append("no avrow instance has a signal pin in the block")
    for master in masters:
        if report.masters.get(master, 0) == 0:
            problems.append(f"{master}: no instance in the block")
    for pin in own:
        if pin.direction == "INPUT" and pin.net == "-":
            problems.append(f"{pin.instance}/{pin.name}: an input of {pin.master} without a net")
    missed = set()
    for pin in own:
        if pin.on_grid >= NEEDED:
            continue
        key = (pin.master, pin.name)
        missed.add(key)
        line = f"{pin.instance} ({pin.master}) {pin.name}: {pin.on_grid} on-grid points, {NEEDED} needed"
        if key in pending:
            listed.append(line)
        else:
            problems.append(f"{line}, and signoff/pending has no row access:{pin.master}/{pin.name}")
    present = {(pin.master, pin.name) for pin in own}
    for key in sorted(set(pending) - missed):
        if key in present:
            problems.append(f"signoff/pending row access:{key[0]}/{key[1]}: every such pin has {NEEDED} or more on-grid points")
        else:
            problems.append(f"signoff/pending row access:{key[0]}/{key[1]}: the block has no such pin")
    return problems, listed


def table(rows, header):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    return ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in [header] + rows]


def render(report, source, masters, problems, listed):
    lines = [
        f"# generated by checks/block_access.py (make access) from {source}; do not edit",
        "# points: access points that OpenROAD's pin_access made for the pin's class of instances",
        "# on grid: points whose low and high coordinates both lie on routing tracks (Metal1 y, Metal2 x)",
        "# net '-': the pin has no net in the block and had a temporary one for pin_access",
        "",
    ]
    lines.append("## avrow masters in the block")
    names = sorted(set(masters) | {name for name in report.masters if name.startswith("av_")})
    lines += table([[name, report.masters.get(name, 0)] for name in names], ["master", "instances"])
    lines.append("")
    for title, pins in (("avrow cells", [p for p in report.pins if p.own]), ("kit cells", [p for p in report.pins if not p.own])):
        lines.append(f"## pins of the {title}")
        rows = [[p.instance, p.master, p.name, p.net, len(p.points), p.on_grid] for p in pins]
        lines += table(rows, ["instance", "master", "pin", "net", "points", "on_grid"])
        lines.append("")
    lines.append("## on-grid points by master and pin")
    rows = [
        [master, pin, count, low, f"{mid:g}", high, worst]
        for (master, pin), (count, low, mid, high, worst) in summary(report.pins).items()
    ]
    own_rows = [row for row in rows if row[0].startswith("av_")]
    kit_rows = [row for row in rows if not row[0].startswith("av_")]
    lines += table(own_rows + kit_rows, ["master", "pin", "instances", "min", "median", "max", "worst"])
    lines.append("")
    lines.append("## verdict")
    lines += [f"listed miss: {line}" for line in listed]
    lines += [f"FAIL {problem}" for problem in problems]
    own = [p for p in report.pins if p.own]
    if not problems:
        least = min((p.on_grid for p in own), default=0)
        lines.append(f"ACCESS PASS: {len(own)} avrow signal pins, the least with {least} on-grid points")
    else:
        lines.append(f"ACCESS FAIL: {len(problems)} problems")
    return "\n".join(lines) + "\n"


def ending(returncode):
    if returncode < 0:
        try:
            return f"killed by {signal.Signals(-returncode).name}"
        except ValueError:
            return f"killed by signal {-returncode}"
    return f"exit {returncode}"


def first_line(log, starts):
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return None
    for line in text.splitlines():
        if line.strip().startswith(starts):
            return line.strip()
    return None


def read_alone(copy, odb, run_dir, openroad):
    script = run_dir / "read.tcl"
    script.write_text(READ_TCL)
    log = run_dir / "read.log"
    env = dict(os.environ, AVROW_ACCESS_DB=str(copy))
    with open(log, "w") as handle:
        result = subprocess.run([openroad, "-no_init", "-exit", "-threads", "1", str(script)], env=env,
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=run_dir)
    marker = first_line(log, "AVROW_ACCESS_READ")
    if result.returncode != 0 or marker is None:
        error = first_line(log, ("[ERROR", "Error"))
        cause = f"{error}; {ending(result.returncode)}" if error else ending(result.returncode)
        raise ReportError(f"{odb}: OpenROAD cannot read the database, which is damaged or cut short ({cause}); see {log}")
    if marker.endswith(" no block"):
        raise ReportError(f"{odb}: the database holds no block")


def run_probe(odb, run_dir, openroad):
    """the probe's report and its path, from a copy of the database"""
    if not odb.is_file():
        raise ReportError(f"{odb}: no such database")
    with odb.open("rb") as handle:
        if not handle.read(1):
            raise ReportError(f"{odb}: the database is empty")
    if shutil.which(openroad) is None:
        raise ReportError(f"{openroad} not found on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    run_dir = run_dir.resolve()
    copy = run_dir / "copy.odb"
    raw = run_dir / "access.raw"
    raw.unlink(missing_ok=True)
    shutil.copyfile(odb, copy)
    read_alone(copy, odb, run_dir, openroad)

    env = dict(os.environ, AVROW_ACCESS_DB=str(copy), AVROW_ACCESS_OUT=str(raw))
    log = run_dir / "probe.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            [openroad, "-python", "-exit", "-no_init", "-threads", "1", str(PROBE)],
            env=env, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=run_dir,
        )
    said = first_line(log, "block_access_probe:")
    if result.returncode == PROBE_UNREADABLE:
        raise ReportError(f"{odb}: the probe cannot read the database, which OpenROAD read alone without error "
                          f"({said}); see {log}")
    if result.returncode != 0 and said:
        raise ReportError(f"the OpenROAD probe failed ({ending(result.returncode)}): {said}; see {log}")
    if result.returncode != 0:
        raise ReportError(f"the OpenROAD probe crashed ({ending(result.returncode)}) on a database that OpenROAD "
                          f"reads alone without error; see {log}")
    if not raw.is_file():
        raise ReportError(f"the OpenROAD probe wrote no report; see {log}")
    return read_text(raw, "probe report"), raw


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, prefix=f".{path.name}.") as handle:
        handle.write(text)
    os.replace(handle.name, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="on-grid access points of every avrow pin in a routed block")
    parser.add_argument("--odb", required=True, type=Path, help="the routed database (read, never written)")
    parser.add_argument("--pending", required=True, type=Path, help="the pending list with access:<master>/<pin> rows")
    parser.add_argument("--masters", default="", help="drawn avrow masters that the block must hold")
    parser.add_argument("--run-dir", type=Path, default=Path("build/access"))
    parser.add_argument("--raw", type=Path, help="judge this probe report instead of running OpenROAD")
    parser.add_argument("--out", type=Path, help="write the report here as well")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)

    # an earlier report goes first, so that a run that fails leaves none behind
    try:
        if args.out:
            args.out.unlink(missing_ok=True)
        pending = read_pending(args.pending)
        if args.raw:
            text, source = read_text(args.raw, "probe report"), args.raw
        else:
            text, source = run_probe(args.odb, args.run_dir, args.openroad)
        report = parse(text, source)
        judge(report)
        problems, listed = verdict(report, args.masters.split(), pending)
    except (ReportError, InputError, OSError) as error:
        print(f"block_access: {error}", file=sys.stderr)
        print("ACCESS FAIL")
        return 1
    output = render(report, args.odb, args.masters.split(), problems, listed)
    sys.stdout.write(output)
    if args.out:
        write_atomic(args.out, output)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
