#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "checks"))
from text_input import InputError, read_text  # noqa: E402
from routed_session import Loaded, environment  # noqa: E402

SESSION = Path(__file__).with_name("clock_target.tcl")
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
# signoff extracts again with the kit's maximum RC, which moved the slack by about 25 ps on a small block
LEAST_MARGIN_PS = 50
STEP_PS = 10
# the timer's worst is printed to 1 fs and the endpoints to 0.1 ps
AGREEMENT_NS = Decimal("0.00006")

ENDPOINT = re.compile(r"^(?P<pin>\S+)(?: \((?P<cell>[^()\s]+)\))?\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                      r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$")
GROUP = re.compile(r"^(?P<check>max_delay/setup|min_delay/hold) group (?P<group>.+)$")
HEADERS = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"), re.compile(r"^-+$"))


class TargetError(Exception):
    pass


@dataclass
class Endpoint:
    pin: str
    group: str
    slack: Decimal


@dataclass
class Timing:
    setup: list = field(default_factory=list)
    hold: list = field(default_factory=list)
    reported: dict = field(default_factory=dict)
    loaded: Loaded = field(default_factory=Loaded)

    @property
    def clocks(self):
        return self.loaded.clocks

    def worst(self, check):
        endpoints = getattr(self, check)
        if not endpoints:
            raise TargetError(f"no timed endpoint in the {check} report")
        return min(endpoints, key=lambda endpoint: endpoint.slack)


def number(text, line_number, what):
    try:
        return Decimal(text)
    except ArithmeticError:
        raise TargetError(f"line {line_number}: {what} '{text}' is not a number") from None


def parse(text):
    timing = Timing()
    section = None
    group = None
    seen = set()
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if section is not None:
            if line == f"clock_target: end {section}":
                seen.add(section)
                section = None
                continue
            if not line or any(header.match(line) for header in HEADERS):
                continue
            match = GROUP.match(line)
            if match:
                expected = "max_delay/setup" if section == "setup" else "min_delay/hold"
                if match["check"] != expected:
                    raise TargetError(f"line {line_number}: a {match['check']} group in the {section} report")
                group = match["group"]
                continue
            match = ENDPOINT.match(line)
            if match:
                if group is None:
                    raise TargetError(f"line {line_number}: an endpoint before any path group")
                slack = number(match["slack"], line_number, "slack")
                getattr(timing, section).append(Endpoint(match["pin"], group, slack))
                continue
            raise TargetError(f"line {line_number}: cannot read '{line}' in the {section} report")

        if not line.startswith("clock_target:"):
            continue
        words = line.split()[1:]
        if words[:1] == ["begin"] and len(words) == 2 and words[1] in ("setup", "hold"):
            if words[1] in seen:
                raise TargetError(f"line {line_number}: a second {words[1]} report")
            section, group = words[1], None
        elif words[:1] == ["worst"] and len(words) == 3 and words[1] in ("setup", "hold"):
            timing.reported[words[1]] = number(words[2], line_number, f"worst {words[1]} slack")
        elif words == ["done"]:
            seen.add("done")
        else:
            try:
                known = timing.loaded.read(words)
            except ValueError as error:
                raise TargetError(f"line {line_number}: cannot read {error}: '{line}'") from None
            if not known:
                raise TargetError(f"line {line_number}: cannot read '{line}'")

    if section is not None:
        raise TargetError(f"the {section} report has no end")
    for part in ("setup", "hold", "done"):
        if part not in seen:
            raise TargetError(f"the log has no {part} report" if part != "done" else "the timing session did not finish")
    problems = timing.loaded.problems()
    if problems:
        raise TargetError("; ".join(problems))
    if len(timing.clocks) != 1:
        raise TargetError(f"{len(timing.clocks)} clocks, and the target is the period of exactly one")
    for check in ("setup", "hold"):
        worst = timing.worst(check)
        if check not in timing.reported:
            raise TargetError(f"the log has no worst {check} slack from the timer")
        if abs(worst.slack - timing.reported[check]) > AGREEMENT_NS:
            raise TargetError(f"the worst {check} endpoint read ({worst.slack} ns) is not the timer's worst "
                              f"({timing.reported[check]} ns)")
    return timing


def check_margin(margin_ps):
    margin = Decimal(str(margin_ps))
    if margin < LEAST_MARGIN_PS:
        raise TargetError(f"a margin of {margin_ps} ps is under the least of {LEAST_MARGIN_PS} ps")
    return margin


def target(period_ns, worst_setup_ns, margin_ps=LEAST_MARGIN_PS):
    """the shortest closing period and the target, both in ns, the target rounded up to STEP_PS"""
    margin = check_margin(margin_ps)
    shortest = Decimal(period_ns) - Decimal(worst_setup_ns)
    if shortest <= 0:
        raise TargetError(f"a period of {period_ns} ns with {worst_setup_ns} ns of slack leaves no period")
    steps = ((shortest * 1000 + margin) / STEP_PS).to_integral_value(rounding=ROUND_CEILING)
    return shortest, steps * STEP_PS / Decimal(1000)


def ns(value):
    return format(Decimal(value).normalize(), "f")


def run(odb, spef, sdc, libs, run_dir):
    for path, what in [(odb, "routed database"), (spef, "parasitics"), (sdc, "SDC"), *[(lib, "Liberty") for lib in libs]]:
        if not Path(path).is_file():
            raise TargetError(f"{path}: no such {what} file")
    if shutil.which("openroad") is None:
        raise TargetError("openroad is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SESSION)], cwd=run_dir,
                            env=environment(odb, spef, sdc, libs), capture_output=True, text=True)
    log = run_dir / "clock_target.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TargetError(f"openroad exited with {result.returncode}; see {log}")
    try:
        return parse(read_text(log, "the timing log"))
    except TargetError as error:
        raise TargetError(f"{log}: {error}") from None


def libraries(corner, extra):
    if "PDK_ROOT" not in os.environ:
        raise TargetError("PDK_ROOT is not set")
    return [Path(os.environ["PDK_ROOT"]) / KIT_LIB.format(corner=corner), *extra]


def summary(timing, corner, margin_ps=None):
    """the lines that the command prints, and the one-line reasons why the block does not close"""
    (clock, period), = timing.clocks.items()
    setup, hold = timing.worst("setup"), timing.worst("hold")
    lines = [f"clock_target: {corner}, clock {clock} at {ns(period)} ns, {len(timing.setup)} setup and "
             f"{len(timing.hold)} hold endpoints",
             f"clock_target: worst setup slack {setup.slack} ns at {setup.pin} ({setup.group})",
             f"clock_target: worst hold slack {hold.slack} ns at {hold.pin} ({hold.group})"]
    if margin_ps is not None:
        shortest, chosen = target(period, setup.slack, margin_ps)
        lines.append(f"clock_target: shortest closing period {ns(shortest)} ns")
        lines.append(f"clock_target: target {ns(chosen)} ns, with a margin of {ns(margin_ps)} ps, rounded up to "
                     f"{STEP_PS} ps")
    missed = [f"the block does not close at {ns(period)} ns at {corner}: {check} slack {worst.slack} ns"
              for check, worst in (("setup", setup), ("hold", hold)) if worst.slack < 0]
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst slack of the routed DDS block at one corner, and the clock "
                                     "target from it.")
    parser.add_argument("--odb", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--corner", required=True, help="the kit's Liberty corner, e.g. slow_1p08V_125C")
    parser.add_argument("--extra-lib", action="append", default=[], help="Liberty of the block's own cells")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--margin-ps", type=Decimal, default=Decimal(LEAST_MARGIN_PS))
    parser.add_argument("--target", action="store_true", help="print the shortest closing period and the target")
    args = parser.parse_args(argv)
    try:
        check_margin(args.margin_ps)
        timing = run(args.odb, args.spef, args.sdc, libraries(args.corner, args.extra_lib), args.run_dir)
        lines, missed = summary(timing, args.corner, args.margin_ps if args.target else None)
    except (TargetError, InputError) as error:
        print(f"clock_target: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for reason in missed:
        print(f"clock_target: {reason}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
