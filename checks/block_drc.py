#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from tap_check import CheckError, run_check

DECK_DIR = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")


def parse_args():
    parser = argparse.ArgumentParser(description="Run the kit's KLayout DRC deck on a routed block and allow no marker.")
    parser.add_argument("--gds", type=Path, help="the block's GDS")
    parser.add_argument("--top", help="the block's top cell")
    parser.add_argument("--run-dir", type=Path, default=Path("build/blockdrc"))
    parser.add_argument("--jobs", type=int, default=1, help="parts of the deck run at once")
    parser.add_argument("--raw", type=Path, help="judge this report database instead of running the deck")
    args = parser.parse_args()
    if args.raw is None and (args.gds is None or args.top is None):
        parser.error("--gds and --top are needed unless --raw is given")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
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


def run_deck(deck, gds, top, run_dir, jobs):
    """the deck's main and extra rules, without density, into a fresh run_dir; its one report"""
    if not gds.is_file():
        raise CheckError(f"GDS not found: {gds}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    command = [sys.executable, str(deck), f"--path={gds.resolve()}", f"--topcell={top}",
               f"--run_dir={run_dir.resolve()}", "--run_mode=deep", "--no_density", f"--mp={jobs}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = run_dir / "deck.log"
    log.write_text(result.stdout + result.stderr)

    # the deck exits with 1 on markers too, so its report decides when there is one
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise CheckError(f"the deck wrote no report (exit {result.returncode}; see {log})")
    if len(reports) > 1:
        raise CheckError(f"the deck left {len(reports)} reports in {run_dir}, where its merge leaves one")
    if result.returncode not in (0, 1):
        raise CheckError(f"the deck exited with {result.returncode} (see {log})")
    return reports[0], result.returncode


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
    if args.raw is not None:
        report, exit_code = args.raw, None
        markers = read_markers(report)
    else:
        report, exit_code = run_deck(find_deck(), args.gds, args.top, args.run_dir, args.jobs)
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
