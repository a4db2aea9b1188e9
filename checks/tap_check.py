#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from text_input import InputError, read_text

DEVICES = ("ntap1", "ptap1")
DECK_DIR = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs")
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
# what the deck's runner logs when KLayout fails, and KLayout's own line when it crashes
RUN_LOG = "lvs_run_*.log"
KLAYOUT_FAILED = re.compile(r"\| ERROR +\| KLayout run failed with exit code (-?\d+)\.$")
KLAYOUT_SIGNAL = re.compile(r"\| ERROR +\| KLayout stderr: ERROR: Signal number: (\d+)$")


class CheckError(Exception):
    pass


def read_input(path, what):
    """the text of an input file, or a CheckError naming the file and the bad line"""
    try:
        return read_text(path, what)
    except InputError as error:
        raise CheckError(str(error)) from None


def parse_args():
    parser = argparse.ArgumentParser(description="Run the kit LVS deck on av_tap and count its tap devices.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--cell", default="av_tap")
    parser.add_argument("--run-dir", default="build/tapcheck")
    parser.add_argument("--run-mode", choices=("flat", "deep"), default="flat")
    return parser.parse_args()


def find_deck():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    deck_dir = Path(pdk_root) / DECK_DIR
    for name in ("run_lvs.py", "sg13g2.lvs"):
        if not (deck_dir / name).is_file():
            raise CheckError(f"LVS deck file {name} not found in {deck_dir}")
    if shutil.which("klayout") is None:
        raise CheckError("klayout not found on PATH")
    return deck_dir / "run_lvs.py"


def load_klayout():
    try:
        import klayout.db as db
    except ImportError as error:
        raise CheckError(f"klayout Python module not available ({error})")
    return db


def check_inputs(db, gds, cdl, cell):
    if not gds.is_file():
        raise CheckError(f"GDS not found: {gds}")
    if not cdl.is_file():
        raise CheckError(f"CDL not found: {cdl}")
    read_input(cdl, "CDL")

    # the layout is read here first to give a clear message for a damaged file rather than a deck backtrace
    read_layout(db, gds, cell)


def read_layout(db, gds, cell):
    """The layout of a GDS file and its cell of that name."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise CheckError(f"cannot read GDS {gds}: {error}")
    found = layout.cell(cell)
    if found is None:
        raise CheckError(f"cell {cell} not found in {gds}")
    return layout, found


def run_lvs(run_lvs_py, gds, cdl, cell, run_dir, run_mode):
    command = [
        sys.executable, str(run_lvs_py),
        f"--layout={gds}",
        f"--netlist={cdl}",
        f"--topcell={cell}",
        f"--run_dir={run_dir}",
        f"--run_mode={run_mode}",
    ]
    output_path = run_dir / "run_lvs.out"
    # run_lvs.py starts klayout through a shell, so paths must not contain spaces. The run has
    # no time limit: CI's own limit stops one that hangs.
    with open(output_path, "w") as output:
        returncode = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL).returncode
    if returncode != 0:
        raise CheckError(klayout_failure(run_dir) or f"LVS run exited with code {returncode} (see {output_path})")


def klayout_failure(run_dir):
    """what the deck's run log says of a KLayout run that failed or crashed, or None"""
    for log in sorted(Path(run_dir).glob(RUN_LOG)):
        lines = read_input(log, "the LVS deck's run log").splitlines()
        status = next((match.group(1) for match in map(KLAYOUT_FAILED.search, lines) if match), None)
        signal = next((match.group(1) for match in map(KLAYOUT_SIGNAL.search, lines) if match), None)
        if signal is not None:
            return (f"the kit's LVS deck crashed: KLayout stopped on signal {signal} "
                    f"(exit status {status if status is not None else 'not logged'}; see {log})")
        if status is not None:
            return f"KLayout failed in the kit's LVS deck with exit status {status} (see {log})"
    return None


def read_verdict(log_path):
    text = read_input(log_path, "LVS log")
    if MISMATCH_LINE in text:
        return False
    if MATCH_LINE in text:
        return True
    raise CheckError(f"LVS log {log_path} has no comparison verdict")


def find_circuit(netlist, cell):
    for circuit in netlist.each_circuit():
        if circuit.name.lower() == cell.lower():
            return circuit
    return None


def count_devices(circuit):
    counts = dict.fromkeys(DEVICES, 0)
    if circuit is None:
        return counts
    for device in circuit.each_device():
        name = device.device_class().name.lower()
        if name in counts:
            counts[name] += 1
    return counts


def open_report(db, report_path):
    """A deck's report with its extracted and reference netlists and their cross-reference. The
    netlists belong to the report, so the caller keeps it while it reads them."""
    if not report_path.is_file():
        raise CheckError(f"LVS report {report_path} was not written")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report_path))
    except Exception as error:
        raise CheckError(f"cannot read LVS report {report_path}: {error}")

    extracted = lvs.netlist()
    reference = lvs.reference
    crossref = lvs.xref()
    if extracted is None or reference is None or crossref is None:
        raise CheckError(f"LVS report {report_path} lacks a netlist or cross-reference section")
    return lvs, extracted, reference, crossref


def read_report(db, report_path, cell):
    _report, extracted, reference, crossref = open_report(db, report_path)

    # subcells are folded into the top circuit so that taps drawn one level down still count.
    # the deck purges a circuit without devices, and a missing circuit is counted as empty.
    extracted.flatten()
    layout_counts = count_devices(find_circuit(extracted, cell))
    schematic_counts = count_devices(find_circuit(reference, cell))

    status = None
    for pair in crossref.each_circuit_pair():
        if pair.first() is not None and pair.first().name.lower() == cell.lower():
            status = pair.status()
    return layout_counts, schematic_counts, status


def check(args):
    run_lvs_py = find_deck()
    db = load_klayout()
    gds = Path(args.gds).resolve()
    cdl = Path(args.cdl).resolve()
    check_inputs(db, gds, cdl, args.cell)

    parent = Path(args.run_dir)
    parent.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=time.strftime("run_%Y%m%d_%H%M%S_"), dir=parent)).resolve()
    print(f"run folder: {run_dir}")

    started = time.monotonic()
    run_lvs(run_lvs_py, gds, cdl, args.cell, run_dir, args.run_mode)
    print(f"LVS run time: {time.monotonic() - started:.1f} s")

    # run_lvs.py names its outputs after the layout file up to the first dot
    stem = gds.name.split(".")[0]
    report_path = run_dir / f"{stem}.lvsdb"
    extracted, schematic, status = read_report(db, report_path, args.cell)
    log_matched = read_verdict(run_dir / f"{stem}.log")

    for name in DEVICES:
        print(f"{name}: {extracted[name]} extracted, {schematic[name]} in schematic")

    missing = [name for name in DEVICES if extracted[name] == 0]
    if missing:
        raise CheckError(" and ".join(missing) + " not extracted from the layout")
    absent = [name for name in DEVICES if schematic[name] == 0]
    if absent:
        raise CheckError(" and ".join(absent) + " missing from the schematic " + str(cdl))
    if status is None:
        raise CheckError(f"no comparison result for {args.cell} in {report_path}")
    matched = status in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    if not (matched and log_matched):
        raise CheckError(f"layout does not match the schematic (see {run_dir})")


def run_check(name, parse, work):
    """Runs a check and prints its verdict on one last line; a crash is a failure."""
    try:
        args = parse()
    except SystemExit as error:
        if error.code:
            print(f"{name}: FAIL: bad arguments")
        return error.code
    try:
        work(args)
    except CheckError as error:
        print(f"{name}: FAIL: {error}")
        return 1
    except Exception as error:
        print(f"{name}: FAIL: {type(error).__name__}: {error}")
        return 1
    print(f"{name}: PASS")
    return 0


def main():
    return run_check("tap check", parse_args, check)


if __name__ == "__main__":
    sys.exit(main())
