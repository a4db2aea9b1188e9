#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kit_spice import spiceinit
from text_input import InputError, read_text

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "char"))
from characterise import CORNERS  # noqa: E402

# an output counts as settled at a level within 10% of the supply from its rail
SHARE = 0.10
LINE = re.compile(r"^level (\d+) (\S+)$")


class CheckError(Exception):
    pass


def deck(netlist, cell, ports, inputs, pin, corner):
    process, vdd, temp = CORNERS[corner]
    lines = [
        f"* {cell} {pin} at every input state, {corner}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".include {netlist.resolve()}",
        f".temp {temp}",
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
    ]
    lines += [f"v{name} {name} 0 0" for name in inputs]
    lines.append(f"x1 {' '.join(ports)} {cell}")
    lines.append(".control")
    for state in itertools.product((0, 1), repeat=len(inputs)):
        for name, bit in zip(inputs, state):
            lines.append(f"alter v{name} dc = {vdd * bit}")
        lines.append("op")
        lines.append(f"echo level {''.join(map(str, state))} $&v({pin})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def levels(output, count):
    found = {}
    for raw in output.splitlines():
        match = LINE.match(raw.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CheckError(f"cannot read the level in '{raw.strip()}'")
    if len(found) != count:
        raise CheckError(f"ngspice gave {len(found)} of {count} input states")
    return found


def judge(found, level, vdd, pin):
    target = vdd * level
    faults = []
    worst = max(found.items(), key=lambda item: (abs(item[1] - target), item[0]))
    for state, value in sorted(found.items()):
        if abs(value - target) > SHARE * vdd:
            faults.append(f"{pin} is {value * 1000:.1f} mV at inputs {state}, more than {SHARE * vdd * 1000:.0f} mV from {target:.2f} V")
    return faults, worst


def parse_args():
    parser = argparse.ArgumentParser(description="Hold every input state and check that a constant output stays at its rail.")
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="the subcircuit's ports in order, space-separated")
    parser.add_argument("--inputs", required=True, help="input ports, space-separated")
    parser.add_argument("--pin", required=True)
    parser.add_argument("--level", type=int, choices=(0, 1), required=True)
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--run-dir", type=Path, required=True)
    return parser.parse_args()


def run(args):
    if not args.netlist.is_file():
        raise CheckError(f"netlist {args.netlist} not found")
    # read here only to name a byte that is not UTF-8 by its line, ahead of ngspice
    read_text(args.netlist, "netlist")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found on PATH")
    ports, inputs = args.ports.split(), args.inputs.split()
    if args.pin not in ports or not set(inputs) <= set(ports):
        raise CheckError(f"{args.pin} and every input must be among the ports {ports}")
    args.run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(args.run_dir)
    text, vdd = deck(args.netlist, args.cell, ports, inputs, args.pin, args.corner)
    (args.run_dir / "level.cir").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "level.cir"], cwd=args.run_dir, capture_output=True, text=True,
                            errors="replace", env=environment)
    (args.run_dir / "level.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        said = next((line.strip() for line in (result.stdout + result.stderr).splitlines()
                     if line.strip().lower().startswith("error")), "no error line")
        raise CheckError(f"ngspice exited with {result.returncode} on {args.netlist} ({said}); "
                         f"see {args.run_dir / 'level.log'}")
    found = levels(result.stdout, 2 ** len(inputs))
    return judge(found, args.level, vdd, args.pin)


def main():
    args = parse_args()
    try:
        faults, (state, value) = run(args)
    except (CheckError, InputError) as error:
        print(f"tie level: {error}")
        print("LEVEL FAIL")
        return 1
    for fault in faults:
        print(fault)
    print(f"{args.cell} {args.pin} at {args.corner}: farthest {value * 1000:.3f} mV at inputs {state}")
    print("LEVEL FAIL" if faults else "LEVEL PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
