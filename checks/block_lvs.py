#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from tap_check import MATCH_LINE, CheckError, find_deck, load_klayout, open_report, read_layout, read_verdict, run_check, run_lvs
from text_input import InputError, read_text as read_utf8

KIT_CDL = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
RUN_MODE = "deep"
TEXT_DATATYPE = 25
LAYERS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}

# paths reach the script through the environment, so no Tcl quoting is needed
EXPORT_TCL = """\
read_db $::env(AVROW_LVS_ODB)
set block [ord::get_db_block]
if {$block == "NULL"} {
  puts stderr "the database holds no block"
  exit 1
}

write_cdl -include_fillers -masters [split $::env(AVROW_LVS_MASTERS) "\\n"] $::env(AVROW_LVS_NETLIST)

set out [open $::env(AVROW_LVS_PINS) w]
puts $out "DBU [$block getDefUnits]"
set ports 0
foreach bterm [$block getBTerms] {
  set boxes {}
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      set layer [$box getTechLayer]
      if {$layer == "NULL"} {
        puts stderr "a pin shape of [$bterm getName] has no layer"
        exit 1
      }
      lappend boxes "BOX [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }
  }
  puts $out "PORT [$bterm getName] [llength $boxes]"
  foreach line $boxes {
    puts $out $line
  }
  incr ports
}
puts $out "END $ports"
close $out
"""


@dataclass
class PinShape:
    port: str
    layer: str
    box: tuple


def parse_args():
    parser = argparse.ArgumentParser(description="Run the kit LVS deck on the routed DDS block.")
    parser.add_argument("--odb", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True, action="append",
                        help="CDL of the project's cells; may be given more than once")
    parser.add_argument("--top", default="dds")
    parser.add_argument("--run-dir", default="build/blocklvs")
    return parser.parse_args()


def find_tools():
    run_lvs_py = find_deck()
    kit_cdl = Path(os.environ["PDK_ROOT"]) / KIT_CDL
    if not kit_cdl.is_file():
        raise CheckError(f"kit CDL not found: {kit_cdl}")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise CheckError("openroad not found on PATH")
    return run_lvs_py, kit_cdl, openroad


def read_text(path, what):
    if not path.is_file():
        raise CheckError(f"{what} not found: {path}")
    try:
        return read_utf8(path, what)
    except InputError as error:
        raise CheckError(str(error)) from None


def check_inputs(db, odb, gds, cdls, top):
    if not odb.is_file():
        raise CheckError(f"database not found: {odb}")
    try:
        with odb.open("rb") as handle:
            if not handle.read(1):
                raise CheckError(f"database {odb} is empty")
    except OSError as error:
        raise CheckError(f"cannot read database {odb}: {error}")
    for cdl in cdls:
        read_text(cdl, "CDL")

    if not gds.is_file():
        raise CheckError(f"GDS not found: {gds}")
    read_layout(db, gds, top)


def export_block(openroad, odb, masters, run_dir):
    script = run_dir / "export.tcl"
    script.write_text(EXPORT_TCL)
    netlist = run_dir / "block.cdl"
    pins = run_dir / "pins.txt"
    env = dict(os.environ,
               AVROW_LVS_ODB=str(odb),
               AVROW_LVS_MASTERS="\n".join(str(path) for path in masters),
               AVROW_LVS_NETLIST=str(netlist),
               AVROW_LVS_PINS=str(pins))
    log_path = run_dir / "export.log"
    with open(log_path, "w") as log:
        returncode = subprocess.run([openroad, "-no_init", "-exit", str(script)], env=env, cwd=run_dir,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if returncode != 0:
        said = next((line.strip() for line in log_path.read_text(errors="replace").splitlines()
                     if line.startswith(("[ERROR", "Error"))), None)
        cause = f", {said}" if said else ""
        raise CheckError(f"OpenROAD export exited with code {returncode}{cause} (see {log_path})")
    return netlist, pins


def parse_pins(text, source="pin list"):
    shapes = []
    ports = 0
    dbu = None
    expected = 0
    port = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise CheckError(f"{source} line {number}: text after END")
        kind = fields[0]
        if kind != "BOX" and expected:
            raise CheckError(f"{source} line {number}: port {port} lacks {expected} pin shapes")
        try:
            if kind == "DBU" and len(fields) == 2 and dbu is None:
                dbu = int(fields[1])
                if dbu <= 0:
                    raise CheckError(f"{source} line {number}: a database unit of {dbu}")
            elif kind == "PORT" and len(fields) == 3 and dbu is not None:
                port = fields[1]
                expected = int(fields[2])
                if expected < 1:
                    raise CheckError(f"{source} line {number}: port {port} has no pin shape in the database")
                ports += 1
            elif kind == "BOX" and len(fields) == 6 and expected:
                x1, y1, x2, y2 = (int(value) / dbu for value in fields[2:])
                shapes.append(PinShape(port, fields[1], (x1, y1, x2, y2)))
                expected -= 1
            elif kind == "END" and len(fields) == 2:
                if int(fields[1]) != ports:
                    raise CheckError(f"{source} line {number}: END counts {fields[1]} ports, the list has {ports}")
                ended = True
            else:
                raise CheckError(f"{source} line {number} does not parse: {line.strip()}")
        except ValueError:
            raise CheckError(f"{source} line {number}: a number does not parse: {line.strip()}") from None
    if not ended:
        raise CheckError(f"{source} line {len(text.splitlines())}: the list ends before its END line")
    if not shapes:
        raise CheckError(f"{source}: the database has no block pins")
    return shapes


def label_ports(db, source, target, top, shapes):
    layout, cell = read_layout(db, source, top)

    # every pin shape gets a text at its centre. The deck joins no two nets by a shared name
    # (no connect_implicit), so a port whose shapes are apart in the layout still fails.
    for shape in shapes:
        if shape.layer not in LAYERS:
            raise CheckError(f"port {shape.port} has a pin shape on {shape.layer}, which has no text layer")
        x1, y1, x2, y2 = shape.box
        text = db.DText(shape.port, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        cell.shapes(layout.layer(LAYERS[shape.layer], TEXT_DATATYPE)).insert(text)
    layout.write(str(target))


def write_schematic(path, kit_cdl, cdls, block_netlist, top):
    block_text = read_text(block_netlist, "write_cdl netlist")
    header = f".subckt {top.lower()} "
    if not any(line.lower().startswith(header) for line in block_text.splitlines()):
        raise CheckError(f"write_cdl netlist {block_netlist} holds no subcircuit {top}")

    # the block's netlist names the masters only, so their subcircuits are put ahead of it
    parts = [f"* {top}: masters and the routed block's netlist\n"]
    for source in [kit_cdl, *cdls]:
        parts.append(f"\n* {source}\n")
        parts.append(read_text(source, "CDL"))
    parts.append(f"\n* {block_netlist}\n")
    parts.append(block_text)
    path.write_text("\n".join(part.rstrip("\n") for part in parts) + "\n")


def find_circuit(netlist, name):
    for circuit in netlist.each_circuit():
        if circuit.name.lower() == name.lower():
            return circuit
    return None


def count_circuit(netlist, name):
    circuit = find_circuit(netlist, name)
    if circuit is None:
        return 0, 0
    instances = sum(1 for _ in circuit.each_subcircuit())
    netlist.flatten()
    circuit = find_circuit(netlist, name)
    devices = sum(1 for _ in circuit.each_device())
    return instances, devices


def read_report(db, report_path, top):
    _report, extracted, reference, crossref = open_report(db, report_path)

    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    status = None
    failed = []
    for pair in crossref.each_circuit_pair():
        name = (pair.first() or pair.second()).name
        if pair.status() not in matched:
            failed.append(name)
        if name.lower() == top.lower():
            status = pair.status() in matched

    layout_counts = count_circuit(extracted, top)
    schematic_counts = count_circuit(reference, top)
    return layout_counts, schematic_counts, status, failed


def check(args):
    run_lvs_py, kit_cdl, openroad = find_tools()
    db = load_klayout()
    odb = Path(args.odb).resolve()
    gds = Path(args.gds).resolve()
    cdls = [Path(cdl).resolve() for cdl in args.cdl]
    check_inputs(db, odb, gds, cdls, args.top)

    parent = Path(args.run_dir)
    # run_lvs.py hands its paths to a shell unquoted, and the copies it reads lie in the run folder
    if any(character.isspace() for character in f"{parent.resolve()}{run_lvs_py}"):
        raise CheckError(f"the run folder {parent.resolve()} or the deck {run_lvs_py} has a space in its path")
    parent.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=time.strftime("run_%Y%m%d_%H%M%S_"), dir=parent)).resolve()
    print(f"run folder: {run_dir}")

    block_netlist, pin_list = export_block(openroad, odb, [kit_cdl, *cdls], run_dir)
    shapes = parse_pins(read_text(pin_list, "pin list"), pin_list)
    ports = sorted({shape.port for shape in shapes})
    print(f"ports: {len(ports)} labelled from {len(shapes)} pin shapes")

    # run_lvs.py names its outputs after the layout file up to the first dot
    layout = run_dir / f"{args.top}.gds"
    schematic = run_dir / f"{args.top}.cdl"
    label_ports(db, gds, layout, args.top, shapes)
    write_schematic(schematic, kit_cdl, cdls, block_netlist, args.top)

    started = time.monotonic()
    run_lvs(run_lvs_py, layout, schematic, args.top, run_dir, RUN_MODE)
    print(f"LVS run time: {time.monotonic() - started:.1f} s")

    log_matched = read_verdict(run_dir / f"{args.top}.log")
    extracted, reference, status, failed = read_report(db, run_dir / f"{args.top}.lvsdb", args.top)
    print(f"instances: {extracted[0]} in layout, {reference[0]} in schematic")
    print(f"devices: {extracted[1]} in layout, {reference[1]} in schematic")
    if failed:
        print("circuits that do not match: " + " ".join(failed))

    if not log_matched:
        raise CheckError(f"layout does not match the schematic (see {run_dir})")
    if status is None:
        raise CheckError(f"no comparison result for {args.top} in {run_dir / (args.top + '.lvsdb')}")
    if not status or failed:
        raise CheckError(f"the log has \"{MATCH_LINE}\" but the report holds a mismatch (see {run_dir})")


def main():
    return run_check("block LVS", parse_args, check)


if __name__ == "__main__":
    sys.exit(main())
