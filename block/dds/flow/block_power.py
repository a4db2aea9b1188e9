#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
# the run writes into its own folder alone, so no bytecode lands beside the checks
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "checks"))
from text_input import InputError, read_text  # noqa: E402
from routed_session import Loaded, environment  # noqa: E402

SESSION = Path(__file__).with_name("block_power.tcl")
SDC = ROOT / "block" / "dds" / "flow" / "dds.sdc"
BENCH = ROOT / "block" / "dds" / "tb" / "dds_tb.sv"
VECTORS = Path("block") / "dds" / "tb" / "vectors"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
AVROW_LIB = ROOT / "lib" / "avrow_typ_1p20V_25C.lib"
TOP = "dds"
SCOPE = "block_power_top/bench/dut"
# signoff's least share of pins with activity, and its tolerance on the simulated period
LEAST_SHARE = 0.95
PERIOD_TOLERANCE = 0.01
# report_power prints five digits
SUM_TOLERANCE = 1e-4

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
GROUP_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}"
                       rf"\s+{NUMBER}%$")
SPLIT_ROW = re.compile(rf"^{NUMBER}%\s+{NUMBER}%\s+{NUMBER}%$")
POWER_HEADERS = (re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$"),
                 re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$"), re.compile(r"^-+$"))
COUNT_ROW = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")
READ_ROW = re.compile(r"^Annotated (\d+) pin activities\.$")
SDC_PERIOD = re.compile(r"^\s*set\s+clk_period\s+(\S+)\s*(?:#.*)?$", re.M)

# the bench inside a top that dumps the design's activity
DUMP_TOP = """`timescale 1ns / 1ps

module block_power_top;

    dds_tb bench ();

    initial begin
        $dumpfile("activity.vcd");
        $dumpvars(0, bench.dut);
    end

endmodule
"""


class PowerError(Exception):
    pass


@dataclass
class Power:
    groups: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    read: int = None
    loaded: Loaded = field(default_factory=Loaded)

    @property
    def clocks(self):
        return {name: float(period) for name, period in self.loaded.clocks.items()}

    @property
    def annotated(self):
        return self.counts.get("vcd", 0)

    @property
    def pins(self):
        return sum(self.counts.values())


def number(text, line_number, what):
    value = float(text)
    if not math.isfinite(value):
        raise PowerError(f"line {line_number}: {what} '{text}' is not a finite number")
    return value


def parse(text):
    power = Power()
    section = None
    seen = set()
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if section is not None:
            if line == f"block_power: end {section}":
                seen.add(section)
                section = None
                continue
            if not line:
                continue
            if section == "activity":
                match = READ_ROW.match(line)
                if match and power.read is None:
                    power.read = int(match[1])
                    continue
            elif section == "power":
                if any(header.match(line) for header in POWER_HEADERS) or SPLIT_ROW.match(line):
                    continue
                match = GROUP_ROW.match(line)
                if match:
                    if match[1] in power.groups:
                        raise PowerError(f"line {line_number}: a second {match[1]} row")
                    power.groups[match[1]] = [number(value, line_number, f"{match[1]} power")
                                              for value in match.groups()[1:5]]
                    continue
            elif section == "annotation":
                match = COUNT_ROW.match(line)
                if match and match[1] not in power.counts:
                    power.counts[match[1]] = int(match[2])
                    continue
            raise PowerError(f"line {line_number}: cannot read '{line}' in the {section} report")

        if not line.startswith("block_power:"):
            continue
        words = line.split()[1:]
        if words[:1] == ["begin"] and len(words) == 2 and words[1] in ("activity", "power", "annotation"):
            if words[1] in seen:
                raise PowerError(f"line {line_number}: a second {words[1]} report")
            section = words[1]
        elif words == ["done"]:
            seen.add("done")
        else:
            try:
                known = power.loaded.read(words)
            except ValueError as error:
                raise PowerError(f"line {line_number}: cannot read {error}: '{line}'") from None
            if not known:
                raise PowerError(f"line {line_number}: cannot read '{line}'")

    if section is not None:
        raise PowerError(f"the {section} report has no end")
    for part in ("activity", "power", "annotation"):
        if part not in seen:
            raise PowerError(f"the log has no {part} report")
    if "done" not in seen:
        raise PowerError("the power session did not finish")
    return judge(power)


def judge(power):
    if "Total" not in power.groups:
        raise PowerError("the power report has no Total row")
    internal, switching, leakage, total = power.groups["Total"]
    if total <= 0:
        raise PowerError(f"the total power is {total} W")
    if abs(internal + switching + leakage - total) > SUM_TOLERANCE * total:
        raise PowerError(f"the total {total} W is not the sum of its internal, switching and leakage power")
    problems = power.loaded.problems()
    if problems:
        raise PowerError("; ".join(problems))
    if power.read is None:
        raise PowerError("read_vcd gave no count of annotated pins")
    if "unannotated" not in power.counts:
        raise PowerError("the annotation report has no unannotated count")
    if power.annotated == 0:
        raise PowerError(f"no pin took activity from the simulation, {power.pins} pins without")
    if power.annotated != power.read:
        raise PowerError(f"read_vcd annotated {power.read} pins, but the report counts {power.annotated}")
    if power.annotated < LEAST_SHARE * power.pins:
        raise PowerError(f"activity on {power.annotated} of {power.pins} pins "
                         f"({100 * power.annotated / power.pins:.2f}%), under the least of {100 * LEAST_SHARE:.0f}%")
    return power


def sdc_period(sdc):
    found = SDC_PERIOD.findall(read_text(sdc, "the SDC"))
    if len(found) != 1:
        raise PowerError(f"{sdc}: {len(found)} lines 'set clk_period', and exactly one is needed")
    try:
        period = float(found[0])
    except ValueError:
        raise PowerError(f"{sdc}: the clock period '{found[0]}' is not a number") from None
    if not math.isfinite(period) or period <= 0:
        raise PowerError(f"{sdc}: the clock period {found[0]} is not a positive number")
    return period


def check_period(clocks, period):
    if len(clocks) != 1:
        raise PowerError(f"the SDC gives {len(clocks)} clocks, and the bench runs exactly one")
    (name, sta_period), = clocks.items()
    if abs(sta_period - period) > PERIOD_TOLERANCE * period:
        raise PowerError(f"clock {name} has a period of {sta_period} ns in the timer, but the bench ran at {period} ns")


def run(command, run_dir, label):
    result = subprocess.run(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = run_dir / f"{label}.log"
    log.write_text(result.stdout)
    return result.returncode, result.stdout, log


def model(netlist, libs, run_dir):
    # The netlist is not flattened into the cells' logic. read_vcd finds a pin by its instance's
    # path, and a flat model leaves only the block's ports with names that it can find.
    lines = [f'read_liberty -ignore_miss_func "{lib}"' for lib in libs]
    lines += [f'read_verilog "{netlist}"', f"hierarchy -check -top {TOP}", "write_verilog -noattr model.v"]
    (run_dir / "model.ys").write_text("\n".join(lines) + "\n")
    code, output, log = run(["yosys", "-s", "model.ys"], run_dir, "yosys")
    if code != 0:
        # read_liberty leaves out a cell with an output of no function, such as the kit's clock gates
        missing = re.search(r"Module `\\?(\S+)' referenced in module .* is not part of the design", output)
        if missing:
            raise PowerError(f"yosys has no model of {missing[1]}, whose Liberty gives no function for some output; "
                             f"see {log}")
        errors = [line for line in output.splitlines() if line.startswith("ERROR")]
        raise PowerError(f"yosys exited with {code}{': ' + errors[0] if errors else ''}; see {log}")
    return run_dir / "model.v"


def simulate(model_file, vectors, period, run_dir):
    (run_dir / "top.sv").write_text(DUMP_TOP)
    command = ["verilator", "--binary", "--timing", "--trace", "--trace-underscore", "--x-initial", "unique",
               "-Wno-fatal", "-j", "1", "--top-module", "block_power_top", "-Mdir", "sim", "-o", "bench",
               str(model_file), str(BENCH), "top.sv"]
    code, output, log = run(command, run_dir, "verilator")
    if code != 0:
        errors = [line for line in output.splitlines() if line.startswith("%Error")]
        raise PowerError(f"verilator exited with {code}{': ' + errors[0] if errors else ''}; see {log}")

    # the bench opens its vectors from the repository's root, so the run folder gets that path
    (run_dir / VECTORS).parent.mkdir(parents=True)
    (run_dir / VECTORS).symlink_to(ROOT / VECTORS, target_is_directory=True)

    # All flip-flops start at one, so the bench's check of the outputs under reset proves the
    # cells' asynchronous clear.
    command = [str(run_dir / "sim" / "bench"), f"+vectors={vectors}", "+verilator+seed+1",
               "+verilator+rand+reset+1", f"+period_ns={period}"]
    code, output, log = run(command, run_dir, "bench")
    printed = [line for line in output.splitlines() if not line.startswith("- ")]
    failed = [line for line in printed if "BENCH FAIL" in line]
    if code != 0 or failed or not printed or printed[-1] != "BENCH PASS":
        reason = failed[0] if failed else f"exit {code}, last line '{printed[-1] if printed else ''}'"
        raise PowerError(f"the bench failed on the netlist ({reason}); see {log}")
    cycles = [line.split()[-1] for line in printed if re.fullmatch(r"FIGURE cycles \d+", line)]
    vcd = run_dir / "activity.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError(f"the bench wrote no activity to {vcd}")
    return vcd, int(cycles[-1]) if cycles else None


def analyse(odb, spef, sdc, libs, vcd, run_dir):
    variables = dict(environment(odb, spef, sdc, libs), AVROW_POWER_VCD=str(vcd), AVROW_POWER_SCOPE=SCOPE)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SESSION)], cwd=run_dir,
                            env=variables, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = run_dir / "openroad.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise PowerError(f"openroad exited with {result.returncode}; see {log}")
    try:
        return parse(read_text(log, "the power log"))
    except PowerError as error:
        raise PowerError(f"{log}: {error}") from None


def measure(args):
    inputs = [(args.odb, "routed database"), (args.netlist, "netlist"), (args.spef, "parasitics"), (args.sdc, "SDC"),
              (BENCH, "testbench"), (ROOT / VECTORS / f"{args.vectors}.txt", "vectors")]
    for path, what in inputs:
        if not Path(path).is_file():
            raise PowerError(f"{path}: no such {what} file")
    if "PDK_ROOT" not in os.environ:
        raise PowerError("PDK_ROOT is not set")
    libs = [Path(os.environ["PDK_ROOT"]) / KIT_LIB, AVROW_LIB]
    for lib in libs:
        if not lib.is_file():
            raise PowerError(f"{lib}: no such Liberty file")
    for tool in ("yosys", "verilator", "openroad"):
        if shutil.which(tool) is None:
            raise PowerError(f"{tool} is not on PATH")
    run_dir = Path(args.run_dir).resolve()
    if run_dir.exists() and (not run_dir.is_dir() or any(run_dir.iterdir())):
        raise PowerError(f"{run_dir} is not an empty folder")
    run_dir.mkdir(parents=True, exist_ok=True)

    period = sdc_period(args.sdc)
    model_file = model(Path(args.netlist).resolve(), libs, run_dir)
    vcd, cycles = simulate(model_file, args.vectors, period, run_dir)
    power = analyse(*(Path(path).resolve() for path in (args.odb, args.spef, args.sdc)), libs, vcd, run_dir)
    check_period(power.clocks, period)
    return power, period, cycles


def milliwatts(watts):
    return f"{watts * 1e3:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power of a routed DDS block on a bench run, from its final netlist "
                                     "simulated in Verilator and its parasitics in OpenSTA, at the typical corner.")
    parser.add_argument("--odb", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path, help="the final netlist, without physical-only cells")
    parser.add_argument("--spef", required=True, type=Path)
    parser.add_argument("--sdc", type=Path, default=SDC)
    parser.add_argument("--vectors", default="workload", help="the bench's run, a file of block/dds/tb/vectors")
    parser.add_argument("--run-dir", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        power, period, cycles = measure(args)
    except (PowerError, InputError) as error:
        print(f"block_power: {error}", file=sys.stderr)
        return 1
    internal, switching, leakage, total = power.groups["Total"]
    run = f"{args.vectors}, {cycles} cycles" if cycles else args.vectors
    print(f"block_power: total {milliwatts(total)} mW (internal {milliwatts(internal)}, switching "
          f"{milliwatts(switching)}, leakage {milliwatts(leakage)}), activity on {power.annotated} of {power.pins} "
          f"pins, {run} at {period:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
