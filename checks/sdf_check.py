#!/usr/bin/env python3
import argparse
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

from text_input import InputError, read_text

# a measured edge counts when it lies within 10% of the delay that the SDF gives its path
SHARE = 0.10
STEP_NS = 10
LOAD_PF = 0.0234
SLEW_NS = 0.0966
IOPATH = re.compile(r"(?:\(\s*(COND)\s+[^()]*(?:\([^()]*\)[^()]*)*)?\(\s*IOPATH\s+(\S+)\s+(\S+)\s+(\([^()]*\))\s+(\([^()]*\))\s*\)", re.S)
EVENT = re.compile(r"^(drive|edge) (\S+) ([01xz]) (\d+)$")


class CheckError(Exception):
    pass


def ports(verilog, cell):
    text = read_text(verilog, "the Verilog model")
    module = re.search(rf"^\s*module\s+{re.escape(cell)}\b(.*?)^\s*endmodule\b", text, re.M | re.S)
    if not module:
        raise CheckError(f"{verilog} has no module {cell}")
    found = {"input": [], "output": []}
    for direction, names in re.findall(r"^\s*(input|output)\s+([^;]*);", module.group(1), re.M):
        found[direction] += [name.strip() for name in names.split(",") if name.strip()]
    if not found["input"] or not found["output"]:
        raise CheckError(f"module {cell} in {verilog} declares no input or no output")
    return found["input"], found["output"]


def delay(triple, where):
    """the greatest figure of an SDF triple, (min::max) or (min:typ:max)"""
    figures = [part for part in triple.strip("()").split(":") if part.strip()]
    if not figures:
        raise CheckError(f"{where}: an empty delay {triple}")
    try:
        return max(float(part) for part in figures)
    except ValueError:
        raise CheckError(f"{where}: cannot read the delay {triple}") from None


def sdf_paths(text, instance):
    scale = re.search(r"\(TIMESCALE\s+(\S+)\s*\)", text)
    if not scale or scale.group(1) != "1ns":
        raise CheckError(f"the SDF's timescale is {scale.group(1) if scale else 'missing'}, not 1ns")
    cell = re.search(rf"\(INSTANCE\s+{re.escape(instance)}\s*\)(.*?)(?=\(CELL\b|\Z)", text, re.S)
    if not cell:
        raise CheckError(f"the SDF has no cell for instance {instance}")
    found = IOPATH.findall(cell.group(1))
    if len(found) != len(re.findall(r"\bIOPATH\b", cell.group(1))):
        raise CheckError(f"an IOPATH of instance {instance} does not parse as a path with a rise and a fall delay")
    plain, conditional = {}, set()
    for condition, source, sink, rise, fall in found:
        where = f"IOPATH {source} {sink}"
        if condition:
            conditional.add((source, sink))
        else:
            plain[(source, sink)] = (delay(rise, where), delay(fall, where))
    if not plain and not conditional:
        raise CheckError(f"the SDF gives instance {instance} no IOPATH")
    return plain, conditional


def cell_groups(text):
    """the text ahead of the first CELL, and each CELL group in full"""
    starts = [match.start() for match in re.finditer(r"\(CELL\b", text)]
    if not starts:
        raise CheckError("the SDF has no CELL")
    groups = []
    for start in starts:
        depth = 0
        for index in range(start, len(text)):
            depth += {"(": 1, ")": -1}.get(text[index], 0)
            if depth == 0:
                groups.append(text[start:index + 1])
                break
        else:
            raise CheckError("a CELL of the SDF is not closed")
    return text[:starts[0]], groups


def instance_only(text, instance):
    """the SDF with the instance's own cell alone

    Icarus cannot annotate an INTERCONNECT from a port of the top to a pin, so the top's cell is
    left out, after each of its delays is found to be zero."""
    head, groups = cell_groups(text)
    own = [group for group in groups if re.search(rf"\(INSTANCE\s+{re.escape(instance)}\s*\)", group)]
    if len(own) != 1:
        raise CheckError(f"the SDF has {len(own)} cells for instance {instance}")
    for group in groups:
        if group is own[0]:
            continue
        for triple in re.findall(r"\([-0-9.:]*\)", group):
            if any(float(part) != 0 for part in triple.strip("()").split(":") if part):
                raise CheckError(f"the SDF gives the top a delay {triple}, which the check would drop")
    return head + own[0] + "\n)\n"


def netlist(cell, inputs, outputs):
    pins = inputs + outputs
    return "\n".join([
        f"module top ({', '.join(pins)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        f"  {cell} u ({', '.join(f'.{pin}({pin})' for pin in pins)});",
        "endmodule",
    ]) + "\n"


def sta_script(lib, outputs, inputs):
    return "\n".join([
        f"read_liberty {Path(lib).resolve()}",
        "read_verilog top.v",
        "link_design top",
        f"set_load {LOAD_PF} [get_ports {{{' '.join(outputs)}}}]",
        f"set_input_transition {SLEW_NS} [get_ports {{{' '.join(inputs)}}}]",
        "write_sdf -no_timestamp -digits 4 top.sdf",
        "exit",
    ]) + "\n"


def testbench(inputs, outputs):
    lines = [
        "`timescale 1ns/1ps",
        "module tb;",
        *[f"  reg {pin} = 1'b0;" for pin in inputs],
        *[f"  wire {pin};" for pin in outputs],
        f"  top dut ({', '.join(f'.{pin}({pin})' for pin in inputs + outputs)});",
        *[f'  always @({pin}) $display("edge {pin} %b %0d", {pin}, $rtoi($realtime * 1000.0 + 0.5));' for pin in outputs],
        "  initial begin",
        '    $sdf_annotate("cell.sdf", dut);',
        f"    #{STEP_NS};",
    ]
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            lines.append(f"    {pin} = 1'b0;")
            for name, bit in zip(others, bits):
                lines.append(f"    {name} = 1'b{bit};")
            lines += ['    $display("side");', f"    #{STEP_NS};"]
            for level in (1, 0):
                lines += [f"    {pin} = 1'b{level};", f'    $display("drive {pin} {level} %0d", $rtoi($realtime * 1000.0 + 0.5));',
                          f"    #{STEP_NS};"]
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run(command, run_dir, label):
    if shutil.which(command[0]) is None:
        raise CheckError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    log = run_dir / f"{label}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"{label} exited with {result.returncode}; see {log}")
    return result.stdout + result.stderr


def measure(log_text):
    """each output edge with the input drive that came last before it, delays in ps"""
    found, last = [], None
    for raw in log_text.splitlines():
        line = raw.strip()
        if line.startswith("SDF ERROR"):
            raise CheckError(f"Icarus could not annotate: {line}")
        if line == "side":
            last = None
            continue
        match = EVENT.match(line)
        if not match:
            if line.startswith(("drive ", "edge ")):
                raise CheckError(f"cannot read the testbench's line '{line}'")
            continue
        kind, pin, level, time = match.group(1), match.group(2), match.group(3), int(match.group(4))
        if kind == "drive":
            last = (pin, time)
        elif last is not None and time > 0:
            found.append((last[0], pin, "rise" if level == "1" else "fall", time - last[1]))
    return found


def judge(paths, conditional, edges):
    """lines of the report, and the number of misses"""
    lines, misses = [], 0
    measured = {}
    for source, sink, sense, delay_ps in edges:
        measured.setdefault((source, sink, sense), []).append(delay_ps)
    for source, sink in sorted(conditional - set(paths)):
        seen = sorted(delay_ps for (edge_source, edge_sink, _), delays in measured.items()
                      if (edge_source, edge_sink) == (source, sink) for delay_ps in delays)
        at = f", and the model switched at {seen[0]} to {seen[-1]} ps" if seen else ""
        lines.append(f"MISS {source} -> {sink}: the SDF has only COND paths, which Icarus drops{at}")
        misses += 1
    for (source, sink), (rise, fall) in sorted(paths.items()):
        for sense, figure in (("rise", rise), ("fall", fall)):
            expected_ps = round(figure * 1000)
            delays = measured.get((source, sink, sense), [])
            if not delays:
                lines.append(f"MISS {source} -> {sink} {sense}: the testbench saw no such edge")
                misses += 1
                continue
            worst = max(delays, key=lambda delay_ps: abs(delay_ps - expected_ps))
            verdict = "MISS" if abs(worst - expected_ps) > SHARE * expected_ps else "ok  "
            misses += verdict == "MISS"
            lines.append(f"{verdict} {source} -> {sink} {sense}: {len(delays)} edges, the farthest at {worst} ps "
                         f"against {expected_ps} ps in the SDF")
    return lines, misses


def check(args):
    inputs, outputs = ports(args.verilog, args.cell)
    read_text(args.lib, "the Liberty file")
    run_dir = Path(args.run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "top.v").write_text(netlist(args.cell, inputs, outputs))
    (run_dir / "top.tcl").write_text(sta_script(args.lib, outputs, inputs))
    (run_dir / "tb.v").write_text(testbench(inputs, outputs))

    run(["sta", "-no_splash", "-exit", "top.tcl"], run_dir, "sta")
    sdf = run_dir / "top.sdf"
    if not sdf.is_file():
        raise CheckError(f"OpenSTA wrote no SDF to {sdf}")
    text = sdf.read_text()
    paths, conditional = sdf_paths(text, "u")
    (run_dir / "cell.sdf").write_text(instance_only(text, "u"))

    # write_sdf leaves the typical figure empty, so the greatest is taken
    run(["iverilog", "-g2012", "-gspecify", "-Tmax", "-o", "tb.vvp", "tb.v", "top.v", str(Path(args.verilog).resolve())],
        run_dir, "iverilog")
    log_text = run(["vvp", "-n", "tb.vvp", "-sdf-verbose"], run_dir, "vvp")
    edges = measure(log_text)
    if not edges:
        raise CheckError(f"the testbench saw no output edge; see {run_dir / 'vvp.log'}")
    return judge(paths, conditional, [edge for edge in edges if edge[1] in outputs])


def main():
    parser = argparse.ArgumentParser(description="Annotate a cell's Verilog model with OpenSTA's SDF in Icarus and time its edges.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--run-dir", required=True, type=Path)
    args = parser.parse_args()
    try:
        lines, misses = check(args)
    except (CheckError, InputError) as error:
        print(f"sdf_check: {error}", file=sys.stderr)
        print("SDF FAIL")
        return 1
    print("\n".join(lines))
    print("SDF FAIL" if misses else "SDF PASS")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
