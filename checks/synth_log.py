#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

from text_input import InputError, read_text

# slang (dds.sv:12:25: error: ...) and the yosys Verilog reader (dds.sv:12: ERROR: ...)
ERROR_LINE = re.compile(r"(?P<path>[^\s:][^:]*):(?P<line>\d+):(?:(?P<column>\d+):)? (?:fatal )?error: (?P<message>.*)",
                        re.IGNORECASE)
YOSYS_ERROR = re.compile(r"ERROR: ")
# exit status
FOUND = 1
UNKNOWN = 2


def parse_args():
    parser = argparse.ArgumentParser(
        description="Print the error lines of the flow's synthesis logs with their file and line.")
    parser.add_argument("folder", type=Path, help="the flow's log folder (logs/<platform>/<design>/<variant>)")
    parser.add_argument("--relative-to", metavar="DIR",
                        help="folder that yosys ran in, against which relative source paths are resolved")
    return parser.parse_args()


def source_path(path, base):
    if base is None or os.path.isabs(path):
        return path
    # slang writes paths relative to the real working folder, so a symbolic link in DIR is resolved first
    return os.path.normpath(os.path.join(os.path.realpath(base), path))


def scan(text, base):
    errors, others = [], []
    for line in text.splitlines():
        line = line.rstrip()
        match = ERROR_LINE.fullmatch(line)
        if match:
            errors.append((source_path(match["path"], base), int(match["line"]), match["column"], match["message"]))
        elif YOSYS_ERROR.match(line):
            others.append(line)
    return errors, others


def describe(error):
    path, line, column, message = error
    where = f"{path} line {line}" + (f", column {column}" if column else "")
    return f"{where}: {message}"


def main():
    args = parse_args()
    folder = args.folder
    if not folder.is_dir():
        print(f"synth log: the synthesis log folder {folder} does not exist, so the failing line is unknown",
              file=sys.stderr)
        return UNKNOWN
    logs = sorted(folder.glob("1_*.log"))
    if not logs:
        print(f"synth log: {folder} holds no synthesis log (1_*.log), so the failing line is unknown",
              file=sys.stderr)
        return UNKNOWN

    seen, found, yosys_errors, unreadable = set(), 0, [], []
    for log in logs:
        try:
            text = read_text(log, "synthesis log")
        except InputError as error:
            unreadable.append(str(error))
            continue
        errors, others = scan(text, args.relative_to)
        yosys_errors += [f"{log.name}: {line}" for line in others]
        errors = [error for error in dict.fromkeys(errors) if error not in seen]
        if errors:
            print(f"{log} names {len(errors)} synthesis error{'s' if len(errors) > 1 else ''}:", file=sys.stderr)
            for error in errors:
                print(f"  {describe(error)}", file=sys.stderr)
        seen.update(errors)
        found += len(errors)

    for message in unreadable:
        print(f"synth log: {message}", file=sys.stderr)
    if not found:
        names = ", ".join(log.name for log in logs)
        print(f"synth log: no error line with a file and line number in the synthesis logs of {folder} ({names})",
              file=sys.stderr)
        for line in yosys_errors:
            print(f"  {line}", file=sys.stderr)
    return UNKNOWN if unreadable or not found else FOUND


if __name__ == "__main__":
    sys.exit(main())
