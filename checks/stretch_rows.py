#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from text_input import InputError, read_text  # noqa: E402

PREFIX = "stretch:"
# the value and corner that a pending row states, as "missed: 1.448 at slow_1p08V_125C"
STATED = re.compile(r"\bmissed: ([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?) at (\S+?)[,;]?(?:\s|$)")
NOTE = re.compile(r"^stretch row (\S+), (missed|met): ([-+0-9.eE]+) \(.*?\) at (\S+?);")


class StretchError(Exception):
    pass


def stretch_rows(path):
    try:
        table = tomllib.loads(read_text(path, "the limits"))
    except (InputError, tomllib.TOMLDecodeError) as error:
        raise StretchError(f"cannot read the limits: {error}")
    rows = {}
    for spec in table.get("spec", []):
        if not spec.get("stretch"):
            continue
        if "name" not in spec or not ({"min", "max"} & set(spec)):
            raise StretchError(f"{path}: a stretch row without a name, min or max: {spec}")
        rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


def measured(path, names):
    """the worst value that signoff's spec check gives each stretch row, and the corner that its
    note names for a missed one"""
    try:
        report = json.loads(read_text(path, "signoff's report"))
    except InputError as error:
        raise StretchError(str(error))
    except json.JSONDecodeError as error:
        raise StretchError(f"{path} line {error.lineno}: signoff's report does not parse ({error.msg})")
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("figures"), dict):
        raise StretchError(f"{path} has no spec check with figures; run signoff on the library first")
    notes = {}
    for note in spec.get("notes", []):
        match = NOTE.match(note) if isinstance(note, str) else None
        if not match:
            continue
        try:
            notes[match.group(1)] = (match.group(2), float(match.group(3)), match.group(4))
        except ValueError:
            raise StretchError(f"{path}: cannot read the value of the note '{note}'")
    values = {}
    for name in names:
        figure = spec["figures"].get(f"spec.{name}")
        value = figure.get("value") if isinstance(figure, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise StretchError(f"{path} gives no value for the stretch row {name}")
        values[name] = (float(value), notes.get(name))
    return values


def pending_rows(path):
    rows = {}
    try:
        text = read_text(path, "the pending list")
    except InputError as error:
        raise StretchError(str(error))
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        key, _, reason = line.partition(" ")
        rows[key[len(PREFIX):]] = (number, reason.strip())
    return rows


def missed(value, limits):
    low, high = limits
    return (low is not None and value < low) or (high is not None and value > high)


def judge(rows, values, pending, pending_path):
    faults, lines = [], []
    for name, limits in rows.items():
        value, note = values[name]
        miss = missed(value, limits)
        if note is not None and (note[0] == "missed") != miss:
            faults.append(f"{name}: signoff's note says {note[0]}, but {value:g} against {limits} is "
                          f"{'missed' if miss else 'met'}")
            continue
        listed = pending.get(name)
        if not miss:
            lines.append(f"{name}: met at {value:g}")
            if listed:
                faults.append(f"{name} is met at {value:g}, so its row ({pending_path} line {listed[0]}) must leave the list")
            continue
        corner = note[2] if note else None
        if note is None:
            faults.append(f"{name} is missed at {value:g}, and signoff's report names no corner for it")
            continue
        lines.append(f"{name}: missed at {value:g} at {corner}")
        if not listed:
            faults.append(f"{name} is missed at {value:g} at {corner}, and {pending_path} has no row {PREFIX}{name}")
            continue
        number, reason = listed
        stated = STATED.search(reason)
        if not stated:
            faults.append(f"{pending_path} line {number}: the row gives no 'missed: VALUE at CORNER'")
            continue
        text, at = stated.group(1), stated.group(2)
        digits = len(text.split(".")[1]) if "." in text else 0
        if round(value, digits) != round(float(text), digits) or at != corner:
            faults.append(f"{pending_path} line {number}: the row states {text} at {at}, "
                          f"but signoff measured {value:g} at {corner}")
    for name, (number, _) in pending.items():
        if name not in rows:
            faults.append(f"{pending_path} line {number}: {name} is no stretch row of the limits")
    return faults, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the missed stretch rows of a signoff run to the pending list.")
    parser.add_argument("--report", required=True, type=Path, help="report.json of signoff run")
    parser.add_argument("--limits", required=True, type=Path)
    parser.add_argument("--pending", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        rows = stretch_rows(args.limits)
        if not rows:
            raise StretchError(f"{args.limits} has no stretch row")
        faults, lines = judge(rows, measured(args.report, rows), pending_rows(args.pending), args.pending)
    except StretchError as error:
        print(f"stretch: {error}", file=sys.stderr)
        print("STRETCH FAIL")
        return 2
    for line in lines:
        print(line)
    for fault in faults:
        print(f"stretch: {fault}", file=sys.stderr)
    print("STRETCH FAIL" if faults else "STRETCH PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
