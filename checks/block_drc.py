#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from tap_check import CheckError, read_input, run_check

DECK_DIR = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
EXTRA_PART = "sg13g2_maximal"
# One thread in each part, because with two or eight KLayout 0.30.8 crashed or hung now and then
# in the extra rules (the counts are in the README, section gcd).
THREADS = 1

# the deck's run log and what it says
RUN_LOG = "drc_run_*.log"
LOG_LINE = re.compile(r"\d{2}-[A-Z][a-z]{2}-\d{4} \d{2}:\d{2}:\d{2} \| (DEBUG|INFO|WARNING|ERROR|CRITICAL) *\| (.*)")
CRASHED = re.compile(r"(\S+) generated an exception: (.*)")
EXIT_STATUS = re.compile(r"returned non-zero exit status (-?\d+)\.")
SIGNAL = re.compile(r"died with <Signals\.\w+: (\d+)>\.")
STARTED = re.compile(r"Running IHP-SG13G2 (.+) checks on design .+, topcell: \S+")
FINISHED = re.compile(r"Total DRC Run time: ([\d.]+) seconds")
CALLED_PROCESS = re.compile(r"subprocess\.CalledProcessError: Command '(.*)' returned non-zero exit status (-?\d+)\.")
TABLES = re.compile(r"-rd tables=\"([^\"]+)\"")
DECK_OUTPUT = "deck.out"
# the last line of each part's own log
PART_DONE = re.compile(r": KLayout DRC run for .+ completed in [\d.]+ seconds$")


def parse_args():
    parser = argparse.ArgumentParser(description="Run the kit's KLayout DRC deck on a routed block and allow no marker.")
    parser.add_argument("--gds", type=Path, help="the block's GDS")
    parser.add_argument("--top", help="the block's top cell")
    parser.add_argument("--run-dir", type=Path, default=Path("build/blockdrc"))
    parser.add_argument("--jobs", type=int, default=1, help="parts of the deck run at once")
    parser.add_argument("--threads", type=int, default=THREADS, help="threads in each part of the deck")
    parser.add_argument("--judge", type=Path, help="judge this finished run folder of the deck instead of running it")
    parser.add_argument("--raw", type=Path, help="judge this report database instead of running the deck")
    args = parser.parse_args()
    if args.raw is not None and args.judge is not None:
        parser.error("--raw and --judge exclude each other")
    if args.raw is None and args.judge is None and (args.gds is None or args.top is None):
        parser.error("--gds and --top are needed unless --raw or --judge is given")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.threads < 1:
        parser.error("--threads must be at least 1")
    return args


def find_deck():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    deck = Path(pdk_root) / DECK_DIR / "run_drc.py"
    if not deck.is_file():
        raise CheckError(f"the kit's DRC deck {deck} is missing")
    if shutil.which("klayout") is None:
        raise CheckError("klayout not found on PATH")
    return deck


def run_deck(deck, gds, top, run_dir, jobs, threads):
    """the deck's main and extra rules, without density, into a fresh run_dir; its exit status"""
    if not gds.is_file():
        raise CheckError(f"GDS not found: {gds}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    command = [sys.executable, str(deck), f"--path={gds.resolve()}", f"--topcell={top}",
               f"--run_dir={run_dir.resolve()}", "--run_mode=deep", "--no_density", f"--mp={jobs}",
               f"--density_thr={threads}"]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / DECK_OUTPUT).write_text(result.stdout + result.stderr)
    return result.returncode


@dataclass
class RunLog:
    path: Path
    crashes: list = field(default_factory=list)
    started: list = field(default_factory=list)
    seconds: float = None


def read_run_log(run_dir):
    """the deck's own log of a run: the parts that raised, the parts it started itself and its
    total time, which it writes last"""
    logs = sorted(run_dir.glob(RUN_LOG))
    if not logs:
        raise CheckError(f"the deck's run log ({RUN_LOG}) is missing in {run_dir}")
    if len(logs) > 1:
        raise CheckError(f"{run_dir} holds {len(logs)} run logs of the deck, where one run writes one")
    path = logs[0]
    text = read_input(path, "the deck's run log")

    log = RunLog(path)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LOG_LINE.fullmatch(line)
        if match is None:
            raise CheckError(f"{path} line {number} does not parse: {line.strip()[:120]}")
        message = match.group(2)
        if log.seconds is not None:
            raise CheckError(f"{path} line {number}: a line after the deck's total run time")
        crashed = CRASHED.fullmatch(message)
        started = STARTED.fullmatch(message)
        finished = FINISHED.match(message)
        if crashed:
            log.crashes.append((crashed.group(1), exit_status(crashed.group(2))))
        elif started:
            log.started.append(started.group(1))
        elif finished:
            log.seconds = float(finished.group(1))
    return log


def exit_status(message):
    status = EXIT_STATUS.search(message)
    if status:
        return f"exit status {status.group(1)}"
    signal = SIGNAL.search(message)
    if signal:
        return f"signal {signal.group(1)}"
    return message


def part_logs(run_dir, run_log):
    """each part's own log, by name, and whether it reached its completion line"""
    parts = {}
    for path in sorted(run_dir.glob("*.log")):
        if path == run_log:
            continue
        lines = read_input(path, "a part's log of the deck").rstrip("\n").splitlines()
        parts[path.name] = bool(lines) and PART_DONE.search(lines[-1]) is not None
    return parts


def deck_output_crashes(run_dir):
    """parts whose KLayout run failed by the deck's own output: with --mp=1 the deck stops on the
    first such part with a traceback, which reaches its standard error and not its run log"""
    output = run_dir / DECK_OUTPUT
    if not output.is_file():
        return []
    text = read_input(output, "the deck's output")
    crashes = []
    for line in text.splitlines():
        failed = CALLED_PROCESS.fullmatch(line.strip())
        if failed:
            part = TABLES.search(failed.group(1))
            crashes.append((part.group(1) if part else "(unnamed)", f"exit status {failed.group(2)}"))
    return crashes


def part_name(log_name, known):
    """the part of a log name: the known part whose name ends it, else the file name"""
    for part in sorted(known, key=len, reverse=True):
        if log_name.endswith(f"_{part}.log"):
            return part
    return log_name


def judge_run(run_dir):
    """reads a finished run folder of the deck and gives its one report; a part that crashed or
    did not finish, a run log cut short or missing, or a missing extra part fails"""
    log = read_run_log(run_dir)
    crashes = list(dict.fromkeys(log.crashes + deck_output_crashes(run_dir)))
    crashed = {part for part, _ in crashes}
    known = crashed | set(log.started) | {EXTRA_PART}
    finished = {part_name(name, known): (name, done) for name, done in part_logs(run_dir, log.path).items()}

    problems = [f"the deck's part {part} crashed ({status})" for part, status in crashes]
    for part, (name, done) in finished.items():
        if not done and part not in crashed:
            problems.append(f"the deck's part {part} did not finish ({name} ends before its completion line) "
                            f"and the run log holds no line for it")
    for part in log.started:
        if part not in finished and part not in crashed:
            problems.append(f"the deck started its part {part}, which left no log, and the run log holds no line for it")
    if log.seconds is None:
        problems.append(f"the run log {log.path} is cut short: it ends before the deck's total run time")
    if not finished and not crashes:
        problems.append(f"the deck left no log of any part in {run_dir}")
    elif EXTRA_PART not in finished and EXTRA_PART not in crashed and EXTRA_PART not in log.started:
        problems.append(f"the deck ran no part {EXTRA_PART}, its extra rules")
    if problems:
        raise CheckError("; ".join(problems) + f" (see {log.path})")

    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise CheckError(f"the deck wrote no report in {run_dir}")
    if len(reports) > 1:
        raise CheckError(f"the deck left {len(reports)} reports in {run_dir}, where its merge leaves one")
    print(f"deck run time: {log.seconds:.1f} s, {len(finished)} parts")
    return reports[0]


def read_markers(report, top=None):
    """markers by rule in a KLayout report database"""
    try:
        import klayout.rdb as rdb
    except ImportError as error:
        raise CheckError(f"klayout Python module not available ({error})")
    if not report.is_file():
        raise CheckError(f"report not found: {report}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except Exception as error:
        raise CheckError(f"{report} is not a report database ({error})")
    if top is not None and database.top_cell_name != top:
        raise CheckError(f"{report} is of top cell {database.top_cell_name!r}, not {top!r}")
    if database.num_items() == 0 and not any(True for _ in database.each_category()):
        raise CheckError(f"{report} holds no rule, so the deck checked nothing")
    markers = Counter()
    for item in database.each_item():
        markers[database.category_by_id(item.category_id()).name()] += 1
    return markers


def check(args):
    exit_code = None
    if args.raw is not None:
        report = args.raw
        markers = read_markers(report)
    elif args.judge is not None:
        if not args.judge.is_dir():
            raise CheckError(f"run folder not found: {args.judge}")
        report = judge_run(args.judge)
        markers = read_markers(report, args.top)
    else:
        exit_code = run_deck(find_deck(), args.gds, args.top, args.run_dir, args.jobs, args.threads)
        report = judge_run(args.run_dir)
        # the deck exits with 1 on markers too, so its report decides when there is one
        if exit_code not in (0, 1):
            raise CheckError(f"the deck exited with {exit_code} (see {args.run_dir / DECK_OUTPUT})")
        markers = read_markers(report, args.top)
    for rule, count in sorted(markers.items()):
        print(f"{rule}: {count}")
    if markers:
        raise CheckError(f"{sum(markers.values())} markers of {len(markers)} rules (see {report})")
    if exit_code:
        raise CheckError(f"the deck exited with {exit_code} on a report without markers ({report})")
    print(f"block DRC: no marker in {report}")


def main():
    return run_check("block DRC", parse_args, check)


if __name__ == "__main__":
    sys.exit(main())
