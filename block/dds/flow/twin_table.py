#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parents[2]
sys.path.insert(0, str(FLOW))
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "char"))
import block_decaps  # noqa: E402
import block_power  # noqa: E402
import clock_target  # noqa: E402
from characterise import CharError  # noqa: E402
from text_input import InputError, read_text  # noqa: E402

CORNERS = ("slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C")
DECAP = re.compile(r"^(av_decap_\d+|sg13g2_decap_\d+)$")
# the masters that a library of row cells supplies, counted in the table
SPECIAL = re.compile(r"^(av_\w+|sg13g2_decap_\d+|sg13g2_tie(hi|lo)|sg13g2_antennanp)$")
# LEF classes left out of the cell area, as signoff leaves out taps, decaps and fill
PHYSICAL = {"CORE_SPACER", "CORE_WELLTAP", "ENDCAP", "CORE_ENDCAP"}
ROUTE_LOG = "logs/ihp-sg13g2/dds/base/5_2_route.log"
DATABASE_TCL = """\
read_db $::env(AVROW_TWIN_ODB)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
puts "twin_table: core [expr { double([$core dx]) / $dbu }] [expr { double([$core dy]) / $dbu }]"
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {name count} $counts {
  set master [[ord::get_db] findMaster $name]
  puts "twin_table: master $name $count [expr { double([$master getWidth]) / $dbu }] \\
    [expr { double([$master getHeight]) / $dbu }] [$master getType]"
}
puts "twin_table: done"
"""
# the committed table against a fresh one: 2% of a figure, and of the period for a slack
SHARE = Decimal("0.02")
# the avrow block's figures against signoff's of the same block
POWER_SHARE = Decimal("0.10")
AREA_SHARE = Decimal("0.001")
WIRE_SHARE = Decimal("0.01")


class TableError(Exception):
    pass


@dataclass
class Figures:
    name: str
    core_um2: Decimal = Decimal(0)
    masters: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    period: Decimal = Decimal(0)
    power_mw: Decimal = Decimal(0)
    iterations: int = 0
    wire_um: Decimal = Decimal(0)
    vias: int = 0

    @property
    def cell_um2(self):
        return sum((count * area for count, area, kind in self.masters.values() if kind not in PHYSICAL),
                   Decimal(0))

    @property
    def decaps(self):
        return {name: count for name, (count, _, _) in self.masters.items() if DECAP.match(name)}


def database(odb, run_dir):
    if shutil.which("openroad") is None:
        raise TableError("openroad is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / "database.tcl"
    script.write_text(DATABASE_TCL)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script.resolve())], cwd=run_dir,
                            env=dict(os.environ, AVROW_TWIN_ODB=str(Path(odb).resolve())), capture_output=True,
                            text=True)
    log = run_dir / "database.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"openroad exited with {result.returncode} on {odb}; see {log}")
    return parse_database(result.stdout, log)


def parse_database(text, source):
    core, masters, done = None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("twin_table:"):
            continue
        words = line.split()[1:]
        try:
            if words[0] == "core" and len(words) == 3:
                core = Decimal(words[1]) * Decimal(words[2])
            elif words[0] == "master" and len(words) == 6:
                masters[words[1]] = (int(words[2]), Decimal(words[3]) * Decimal(words[4]), words[5])
            elif words == ["done"]:
                done = True
            else:
                raise ValueError
        except (ValueError, ArithmeticError):
            raise TableError(f"{source} line {number}: cannot read '{line}'") from None
    if not done or core is None:
        raise TableError(f"{source}: the database session did not finish")
    if not masters:
        raise TableError(f"{source}: the database holds no instance")
    return core, masters


def route_log(text, source):
    """detailed routing's optimisation passes, and its last wire length and via count"""
    iterations = len(re.findall(r"^\[INFO DRT-0195\] Start \d+\w* optimization iteration\.$", text, re.M))
    violations = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, re.M)
    end = text.find("[INFO DRT-0198] Complete detail routing.")
    if not iterations or not violations or end < 0:
        raise TableError(f"{source}: no complete detailed routing")
    if int(violations[-1]):
        raise TableError(f"{source}: detailed routing ended with {violations[-1]} violations")
    tail = text[end:]
    wire = re.search(r"^Total wire length = (\d+(?:\.\d+)?) um\.$", tail, re.M)
    vias = re.search(r"^Total number of vias = (\d+)\.$", tail, re.M)
    if not wire or not vias:
        raise TableError(f"{source}: no wire length or via count after detailed routing")
    return iterations, Decimal(wire[1]), int(vias[1])


def measure_block(name, folder, extra_libs, sdc, run_dir):
    folder = Path(folder)
    figures = Figures(name)
    for file in ("6_final.odb", "6_final.spef", "6_final.v", ROUTE_LOG):
        if not (folder / file).is_file():
            raise TableError(f"{folder / file}: no such file; run the block's flow first")
    figures.core_um2, figures.masters = database(folder / "6_final.odb", run_dir / "database")
    figures.iterations, figures.wire_um, figures.vias = route_log(
        read_text(folder / ROUTE_LOG, "the detailed routing log"), folder / ROUTE_LOG)
    for corner in CORNERS:
        libs = clock_target.libraries(corner, [lib.format(corner=corner) for lib in extra_libs])
        timing = clock_target.run(folder / "6_final.odb", folder / "6_final.spef", sdc, libs, run_dir / corner)
        (_, figures.period), = timing.clocks.items()
        figures.setup[corner] = timing.worst("setup").slack
        figures.hold[corner] = timing.worst("hold").slack
    power, _, _ = block_power.measure(SimpleNamespace(odb=folder / "6_final.odb", netlist=folder / "6_final.v",
                                                      spef=folder / "6_final.spef", sdc=Path(sdc),
                                                      vectors="workload", run_dir=run_dir / "power"))
    figures.power_mw = Decimal(str(power.groups["Total"][3] * 1e3))
    return figures


def total_pf(figures, decaps):
    return sum((count * decaps[name][0] for name, count in figures.decaps.items()), Decimal(0)) / 1000


def total_leak_na(figures, decaps):
    return sum((count * decaps[name][1] for name, count in figures.decaps.items()), Decimal(0))


def rounded(value, places):
    return f"{Decimal(value):.{places}f}"


def table(blocks, decaps_figures):
    rows = [("cell area without taps, decaps and fill (um2)", [rounded(block.cell_um2, 1) for block in blocks]),
            ("utilisation of the core (%)", [rounded(100 * block.cell_um2 / block.core_um2, 1) for block in blocks])]
    for corner in CORNERS:
        rows.append((f"worst setup slack at {corner} (ns)", [rounded(block.setup[corner], 4) for block in blocks]))
    for corner in CORNERS:
        rows.append((f"worst hold slack at {corner} (ns)", [rounded(block.hold[corner], 4) for block in blocks]))
    rows.append(("power on the workload at typ_1p20V_25C (mW)", [rounded(block.power_mw, 3) for block in blocks]))
    special = sorted({name for block in blocks for name in block.masters
                      if SPECIAL.match(name) and not DECAP.match(name)})
    for name in special:
        rows.append((f"{name} instances", [str(block.masters.get(name, (0,))[0]) for block in blocks]))
    decaps = {name: area for block in blocks for name, (_, area, _) in block.masters.items() if DECAP.match(name)}
    for name in sorted(decaps, key=lambda name: (not name.startswith("av_"), -decaps[name])):
        rows.append((f"{name} instances", [str(block.decaps.get(name, 0)) for block in blocks]))
        rows.append((f"{name} capacitance each (fF)", [rounded(decaps_figures[name][0], 1)] * len(blocks)))
    rows.append(("decap capacitance (pF)", [rounded(total_pf(block, decaps_figures), 3) for block in blocks]))
    rows.append(("decap leakage at typ_1p20V_25C (nA)", [rounded(total_leak_na(block, decaps_figures), 1)
                                                          for block in blocks]))
    rows.append(("detailed-routing iterations", [str(block.iterations) for block in blocks]))
    rows.append(("signal wire length (um)", [rounded(block.wire_um, 0) for block in blocks]))
    rows.append(("vias", [str(block.vias) for block in blocks]))
    period = {block.period for block in blocks}
    if len(period) != 1:
        raise TableError(f"the blocks were timed at different periods ({', '.join(map(str, sorted(period)))} ns)")
    lines = [f"| figure at a period of {clock_target.ns(period.pop())} ns | " +
             " | ".join(block.name for block in blocks) + " |",
             "|---|" + "---|" * len(blocks)]
    lines += [f"| {label} | " + " | ".join(values) + " |" for label, values in rows]
    return "\n".join(lines) + "\n"


def read_table(text, source):
    """{label: [values]} and the period from a table that table() wrote"""
    all_lines = text.splitlines()
    starts = [number for number, line in enumerate(all_lines) if line.startswith("| figure at a period of ")]
    if len(starts) != 1:
        raise TableError(f"{source}: {len(starts)} tables of the block and its twin, and one is needed")
    lines = []
    for line in all_lines[starts[0]:]:
        if not line.startswith("|"):
            break
        lines.append(line)
    match = re.match(r"^\| figure at a period of (\S+) ns \|", lines[0])
    if not match or len(lines) < 3:
        raise TableError(f"{source}: the table names no period or has no rows")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        try:
            rows[cells[0]] = [Decimal(value) for value in cells[1:]]
        except ArithmeticError:
            raise TableError(f"{source}: cannot read the row '{line}'") from None
    return Decimal(match[1]), rows


def compare(committed, fresh, source):
    """the rows of the committed table that moved, by the rule of signoff's record"""
    period, old = read_table(committed, source)
    _, new = read_table(fresh, "the fresh table")
    moved = []
    for label in sorted(set(old) | set(new)):
        if label not in old or label not in new:
            moved.append(f"{label}: in one table only")
            continue
        for column, (before, after) in enumerate(zip(old[label], new[label])):
            allowed = SHARE * period if "slack" in label else SHARE * abs(before)
            if abs(after - before) > allowed:
                moved.append(f"{label}, column {column + 1}: {after} against {before} (within {allowed})")
    return moved


def against_signoff(block, report_path):
    """the avrow block's own figures against signoff's of the same build"""
    try:
        figures = json.loads(read_text(report_path, "signoff's report"))["figures"]
    except json.JSONDecodeError as error:
        raise TableError(f"{report_path}: not JSON ({error.msg})") from None
    except (KeyError, TypeError):
        raise TableError(f"{report_path}: no figures") from None
    faults = []
    for key in ("power_mw", "cell_area_um2", "wire_length_um", "period_ns", "setup_slack_func_slow_1p08V_125C_ns"):
        if not isinstance(figures.get(key), (int, float)):
            raise TableError(f"{report_path}: no figure {key}")
    power = Decimal(str(figures["power_mw"]))
    if abs(block.power_mw - power) > POWER_SHARE * power:
        faults.append(f"power {rounded(block.power_mw, 3)} mW against signoff's {rounded(power, 3)} mW")
    area = Decimal(str(figures["cell_area_um2"]))
    if abs(block.cell_um2 - area) > AREA_SHARE * area:
        faults.append(f"cell area {rounded(block.cell_um2, 1)} um2 against signoff's {rounded(area, 1)} um2")
    wire = Decimal(str(figures["wire_length_um"]))
    if abs(block.wire_um - wire) > WIRE_SHARE * wire:
        faults.append(f"wire length {block.wire_um} um against signoff's {rounded(wire, 1)} um")
    if Decimal(str(figures["period_ns"])) != block.period:
        faults.append(f"period {block.period} ns against signoff's {figures['period_ns']} ns")
    slack = Decimal(str(figures["setup_slack_func_slow_1p08V_125C_ns"]))
    margin = Decimal(clock_target.LEAST_MARGIN_PS) / 1000
    if block.setup["slow_1p08V_125C"] - slack > margin:
        faults.append(f"setup slack at slow_1p08V_125C {block.setup['slow_1p08V_125C']} ns, more than the margin "
                      f"of {margin} ns above signoff's {slack} ns")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="The DDS block beside its kit-only twin, from one run.")
    parser.add_argument("--block", type=Path, required=True, help="build folder of make block")
    parser.add_argument("--twin", type=Path, required=True, help="build folder of make twin")
    parser.add_argument("--netlists", type=Path, required=True, help="decap netlists from signoff extract")
    parser.add_argument("--sdc", type=Path, required=True)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--check", type=Path, help="a committed table that the fresh one must match")
    parser.add_argument("--signoff", type=Path, help="signoff's report.json of the avrow block")
    args = parser.parse_args(argv)
    if args.run_dir.exists():
        shutil.rmtree(args.run_dir)
    try:
        blocks = [measure_block("avrow block", args.block, ["lib/avrow_{corner}.lib"], args.sdc, args.run_dir / "block"),
                  measure_block("kit-only twin", args.twin, [], args.sdc, args.run_dir / "twin")]
        names = {name for block in blocks for name in block.decaps}
        # each master's capacitance at 1 MHz in fF and leakage in nA, by the bench of checks/block_decaps.py
        text = table(blocks, block_decaps.bench(names, args.netlists, args.run_dir / "decaps"))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        partial = args.out.with_name(f".{args.out.name}.part")
        partial.write_text(text)
        os.replace(partial, args.out)
        faults = against_signoff(blocks[0], args.signoff) if args.signoff else []
        if args.check:
            faults += compare(read_text(args.check, "the committed table"), text, args.check)
    except (TableError, clock_target.TargetError, block_power.PowerError, block_decaps.DecapError, CharError,
            InputError) as error:
        print(f"twin_table: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    for fault in faults:
        print(f"twin_table: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
