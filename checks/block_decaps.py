#!/usr/bin/env python3
"""The decap capacitance of a routed block: each decap master's count in the database, its
capacitance and leakage from the library's decap bench (1 MHz, typ_1p20V_25C) on the netlist
extracted from its layout, and the block's totals."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "checks"))
from characterise import CharError, need, ngspice, read_subckt  # noqa: E402
from figures import decap_deck  # noqa: E402
from text_input import InputError  # noqa: E402

CORNER = "typ_1p20V_25C"
DECAP = re.compile(r"^(av_decap_\d+|sg13g2_decap_\d+)$")
COUNT_TCL = """\
read_db $::env(AVROW_DECAPS_ODB)
set block [ord::get_db_block]
if { $block == "NULL" } {
  error "the database holds no block"
}
set counts [dict create]
set total 0
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
  incr total
}
puts "block_decaps: instances $total"
dict for {name count} $counts {
  puts "block_decaps: master $name $count"
}
puts "block_decaps: done"
"""


class DecapError(Exception):
    pass


@dataclass
class Master:
    count: int
    cap_ff: Decimal
    leak_na: Decimal

    @property
    def total_ff(self):
        return self.count * self.cap_ff

    @property
    def total_leak_na(self):
        return self.count * self.leak_na


def parse_counts(text, source):
    """{master: count} of the decaps from the lines that COUNT_TCL prints; a garbled or missing
    line, an unfinished session, a block with no instance and one with no decap each fail"""
    total, masters, done = None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("block_decaps:"):
            continue
        words = line.split()[1:]
        try:
            if words[:1] == ["instances"] and len(words) == 2:
                total = int(words[1])
            elif words[:1] == ["master"] and len(words) == 3 and words[1] not in masters:
                masters[words[1]] = int(words[2])
            elif words == ["done"]:
                done = True
            else:
                raise ValueError
        except ValueError:
            raise DecapError(f"{source} line {number}: cannot read '{line}'") from None
    if not done or total is None:
        raise DecapError(f"{source}: the database session did not finish")
    if total == 0:
        raise DecapError(f"{source}: the block holds no instance")
    if sum(masters.values()) != total:
        raise DecapError(f"{source}: {total} instances, but the masters' counts sum to {sum(masters.values())}")
    decaps = {name: count for name, count in masters.items() if DECAP.match(name)}
    if not decaps:
        raise DecapError(f"{source}: the block holds no decap")
    return decaps


def count(odb, run_dir):
    if shutil.which("openroad") is None:
        raise DecapError("openroad is not on PATH")
    odb = Path(odb)
    if not odb.is_file():
        raise DecapError(f"{odb}: no such database")
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "count.tcl"
    script.write_text(COUNT_TCL)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script.resolve())], cwd=run_dir,
                            env=dict(os.environ, AVROW_DECAPS_ODB=str(odb.resolve())), capture_output=True, text=True)
    log = run_dir / "count.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DecapError(f"openroad exited with {result.returncode} on {odb}; see {log}")
    return parse_counts(result.stdout, log)


def bench(names, netlists, run_dir):
    """{master: (capacitance in fF, leakage in nA)} by the library's decap bench at the typical corner on
    each master's own extracted netlist"""
    values = {}
    for name in sorted(names):
        netlist = Path(netlists) / f"{name}.spice"
        if not netlist.is_file():
            raise DecapError(f"{netlist}: no extracted netlist of {name}")
        cell = SimpleNamespace(name=name, netlist=netlist, ports=read_subckt(netlist, name))
        label = f"{name}, decap bench at {CORNER}"
        folder = Path(run_dir) / name
        result = ngspice(folder, decap_deck(cell, CORNER), label)
        capacitance = Decimal(str(need(result, "cap", label, folder) * 1e15))
        leakage = Decimal(str(need(result, "leak", label, folder) * 1e9))
        if capacitance <= 0:
            raise DecapError(f"{label}: a capacitance at or below zero")
        if leakage < 0:
            raise DecapError(f"{label}: a leakage below zero")
        values[name] = (capacitance, leakage)
    return values


def measure(odb, netlists, run_dir):
    counts = count(odb, Path(run_dir) / "count")
    figures = bench(counts, netlists, Path(run_dir) / "bench")
    return {name: Master(counts[name], *figures[name]) for name in counts}


def total_pf(masters):
    return sum((master.total_ff for master in masters.values()), Decimal(0)) / 1000


def total_leak_na(masters):
    return sum((master.total_leak_na for master in masters.values()), Decimal(0))


def report(masters):
    lines = ["| decap | count | capacitance each (fF) | capacitance (pF) | leakage each (nA) | leakage (nA) |",
             "|---|---|---|---|---|---|"]
    for name in sorted(masters, key=lambda name: (-masters[name].cap_ff, name)):
        master = masters[name]
        lines.append(f"| {name} | {master.count} | {master.cap_ff:.1f} | {master.total_ff / 1000:.3f} | "
                     f"{master.leak_na:.3f} | {master.total_leak_na:.1f} |")
    lines.append(f"| total | {sum(master.count for master in masters.values())} | | {total_pf(masters):.3f} | | "
                 f"{total_leak_na(masters):.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The decap capacitance and leakage of a routed block.")
    parser.add_argument("--odb", type=Path, required=True, help="the routed database")
    parser.add_argument("--netlists", type=Path, required=True,
                        help="a folder with <master>.spice for each decap master, from signoff extract")
    parser.add_argument("--run-dir", type=Path, required=True, help="a folder of this run's own, emptied first")
    args = parser.parse_args(argv)
    if args.run_dir.exists():
        shutil.rmtree(args.run_dir)
    try:
        masters = measure(args.odb, args.netlists, args.run_dir)
    except (DecapError, CharError, InputError) as error:
        print(f"block_decaps: {error}", file=sys.stderr)
        return 1
    print(report(masters), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
