#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402
from logic import Function, FunctionError, arcs, condition, states  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHAR = ROOT / "char"

# the kit's six Liberty corners: process section, supply in V, temperature in C
CORNERS = {
    "typ_1p20V_25C": ("tt", 1.20, 25),
    "slow_1p08V_125C": ("ss", 1.08, 125),
    "fast_1p32V_m40C": ("ff", 1.32, -40),
    "typ_1p50V_25C": ("tt", 1.50, 25),
    "slow_1p35V_125C": ("ss", 1.35, 125),
    "fast_1p65V_m40C": ("ff", 1.65, -40),
}
# typ, slow and fast name the 1.2 V corners, which the locked limits judge
SHORT = {name.split("_")[0]: name for name in list(CORNERS)[:3]}

# the kit's index grid, input transition (20 to 80%) in ns by load in pF
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
LOW, HIGH = 0.2, 0.8

# pin capacitance is read at this table point, averaged over the side states
CAPACITANCE_POINT = (1, 1)

# each edge has this long to settle, ns
WINDOW = {"tt": 15.0, "ss": 25.0, "ff": 15.0}
START = 1.0
SETTLED = 0.02
RESULT = re.compile(r"^result (\S+) (\S+)\s*$")

# physical cells by footprint, marked as the kit marks sg13g2_decap_8 so that no flow sizes,
# maps or removes them
PHYSICAL = {
    "tap": ("dont_touch", "dont_use"),
    "decap": ("dont_touch", "dont_use", "is_decap_cell"),
    "antenna": ("dont_touch", "dont_use"),
}


class CharError(Exception):
    pass


def corner_names(text):
    names = []
    for word in filter(None, (part.strip() for part in text.split(","))):
        name = SHORT.get(word, word)
        if name not in CORNERS:
            raise CharError(f"unknown corner '{word}'; the corners are {', '.join(CORNERS)}, "
                            f"and {', '.join(SHORT)} name the first three")
        if name not in names:
            names.append(name)
    if not names:
        raise CharError("no corner given")
    return names


def cell_table(path=CHAR / "cells.toml"):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read the cell table {path}: {error}")


# cells that `avrow cell` draws at any size take the entry of the library's cell of the same
# kind, with no specification rows; a decap takes the kit cells of the library decap nearest
# in width
GENERATED = {
    "decap": (re.compile(r"av_decap_(\d+)"), ["av_decap_6", "av_decap_12", "av_decap_24"]),
    "antenna": (re.compile(r"av_antenna_\d+_w\d+p\d+_l\d+p\d+"), ["av_antenna_2"]),
}


def table_entry(table, name):
    if name in table:
        return table[name]
    for pattern, library in GENERATED.values():
        match = pattern.fullmatch(name)
        if not match:
            continue
        present = [cell for cell in library if cell in table]
        if not present:
            break
        if match.groups():
            sites = int(match.group(1))
            present.sort(key=lambda cell: (abs(int(cell.rsplit("_", 1)[1]) - sites), int(cell.rsplit("_", 1)[1])))
        entry = dict(table[present[0]])
        entry.pop("rows", None)
        return entry
    raise CharError(f"{name} is not in the cell table char/cells.toml")


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CharError(f"cannot read {what}: {error}")


def read_lef(path, cell):
    text = read_text(path, f"the LEF of {cell}")
    macro = re.search(rf"^\s*MACRO {re.escape(cell)}\s*$(.*?)^\s*END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise CharError(f"{path} has no MACRO {cell}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", body, re.M)
    if not size:
        raise CharError(f"the LEF of {cell} gives no SIZE")
    pins = {}
    for name, pin in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+) ;", pin)
        use = re.search(r"USE (\w+) ;", pin)
        if not direction or not use:
            raise CharError(f"pin {name} of {cell} in its LEF has no DIRECTION or USE")
        pins[name] = (direction.group(1).lower(), use.group(1).lower())
    return float(size.group(1)), float(size.group(2)), pins


def read_subckt(path, cell):
    text = read_text(path, f"the extracted netlist of {cell}")
    match = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"{path} has no subcircuit {cell}")
    return match.group(1).split()


class Cell:
    def __init__(self, name, lef, netlist, table):
        entry = table_entry(table, name)
        self.name = name
        self.netlist = Path(netlist)
        self.width, self.height, pins = read_lef(lef, name)
        self.ports = read_subckt(netlist, name)
        self.footprint = entry.get("footprint", name)
        dont_use = entry.get("dont_use", False)
        if not isinstance(dont_use, bool):
            raise CharError(f"{name}: dont_use in char/cells.toml must be true or false")
        self.marks = list(PHYSICAL.get(self.footprint, ()))
        if dont_use and "dont_use" not in self.marks:
            self.marks.insert(0, "dont_use")
        signals = {pin: direction for pin, (direction, use) in pins.items() if use == "signal"}
        for pin, direction in signals.items():
            if direction not in ("input", "output"):
                raise CharError(f"{name}: pin {pin} is {direction}; only inputs and outputs are characterised")
        for pin in signals:
            if pin not in self.ports:
                raise CharError(f"LEF pin {pin} of {name} is not a port of its extracted netlist")
        for port in ("VDD", "VSS"):
            if port not in self.ports:
                raise CharError(f"the extracted netlist of {name} has no port {port}")
        self.inputs = [pin for pin in self.ports if signals.get(pin) == "input"]
        try:
            self.outputs = {pin: Function(text) for pin, text in entry.get("outputs", {}).items()}
        except FunctionError as error:
            raise CharError(f"{name}: {error}")
        for pin in self.outputs:
            if signals.get(pin) != "output":
                raise CharError(f"{name}: {pin} has a function but is no output pin in the LEF")
        for pin, direction in signals.items():
            if direction == "output" and pin not in self.outputs:
                raise CharError(f"{name}: output {pin} has no function in char/cells.toml")
        for pin, function in self.outputs.items():
            for read in function.pins():
                if read not in self.inputs:
                    raise CharError(f"{name}: the function of {pin} reads {read}, which is no input")
        self.arcs = [arc for pin, function in self.outputs.items() for arc in arcs(pin, function, self.inputs)]
        # a cell with outputs reads its inputs' capacitance from its arcs; one without (an antenna
        # diode) has a capacitance deck for each input
        self.loads = [] if self.outputs else list(self.inputs)
        for pin in self.inputs:
            if self.outputs and not any(arc["pin"] == pin for arc in self.arcs):
                raise CharError(f"{name}: input {pin} switches no output, so its capacitance would go unmeasured")

    @property
    def area(self):
        return round(self.width * self.height, 6)

    def decks(self):
        return ["leak"] + [arc_name(arc) for arc in self.arcs] + [f"cap_{pin}" for pin in self.loads]

    def arc(self, deck):
        for arc in self.arcs:
            if arc_name(arc) == deck:
                return arc
        raise CharError(f"{self.name} has no deck {deck}")


def arc_name(arc):
    side = "".join(f"_{name}{bit}" for name, bit in arc["side"].items())
    return f"arc_{arc['output']}_{arc['pin']}{side}"


def models(corner, netlist):
    process, vdd, temp = CORNERS[corner]
    if "PDK_ROOT" not in os.environ:
        raise CharError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {kit / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {kit / 'cornerMOShv.lib'} mos_{process}",
        f".lib {kit / 'cornerRES.lib'} res_typ",
        f".lib {kit / 'cornerCAP.lib'} cap_typ",
        f".lib {kit / 'cornerDIO.lib'} dio_{process}",
        f".temp {temp}",
        f".include {netlist.resolve()}",
    ]


def header(cell, corner, deck):
    return [f"* {cell.name} {deck} at {corner}"] + models(corner, cell.netlist)


def leak_deck(cell, corner):
    _, vdd, _ = CORNERS[corner]
    lines = header(cell, corner, "leak")
    lines.append(f"vdd VDD 0 {vdd}")
    lines += [f"v{pin} {pin} 0 0" for pin in cell.inputs]
    nodes = [port if port != "VSS" else "0" for port in cell.ports]
    lines.append(f"xdut {' '.join(nodes)} {cell.name}")
    lines.append(".control")
    for index, state in enumerate(states(cell.inputs)):
        for pin, bit in state.items():
            lines.append(f"alter v{pin} dc = {vdd * bit}")
        lines.append("op")
        supplies = [f"{vdd} * vdd#branch"] + [f"{vdd * bit} * v{pin.lower()}#branch" for pin, bit in state.items()]
        lines.append(f"let power{index} = -({' + '.join(supplies)})")
        lines.append(f"echo result power{index} $&power{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_deck(cell, corner, arc):
    process, vdd, _ = CORNERS[corner]
    window = WINDOW[process]
    fall_at = START + window
    end = START + 2 * window
    lines = header(cell, corner, arc_name(arc))
    for pin in cell.inputs:
        if pin != arc["pin"]:
            lines.append(f"v{pin} side_{pin} 0 {vdd * arc['side'].get(pin, 0)}")
    saved, control = [], []
    for slew_index, slew in enumerate(SLEWS):
        ramp = slew / (HIGH - LOW)
        for load_index, load in enumerate(LOADS):
            k = f"{slew_index}{load_index}"
            lines.append(f"vin{k} in{k} 0 pwl(0 0 {START}n 0 {START + ramp:.6f}n {vdd} {fall_at}n {vdd} {fall_at + ramp:.6f}n 0)")
            lines.append(f"vdd{k} vdd{k} 0 {vdd}")
            lines.append(f"cload{k} out{k} 0 {load}p")
            nodes = []
            for port in cell.ports:
                if port == arc["pin"]:
                    nodes.append(f"in{k}")
                elif port == arc["output"]:
                    nodes.append(f"out{k}")
                elif port == "VDD":
                    nodes.append(f"vdd{k}")
                elif port == "VSS":
                    nodes.append("0")
                elif port in cell.inputs:
                    nodes.append(f"side_{port}")
                else:
                    nodes.append(f"open_{port}{k}")
            lines.append(f"x{k} {' '.join(nodes)} {cell.name}")
            saved += [f"v(in{k})", f"v(out{k})", f"i(vdd{k})", f"i(vin{k})"]

            # first edge: the input rises; second edge: it falls
            first, second = ("rise", "fall") if arc["sense"] == "positive_unate" else ("fall", "rise")
            half, low, high = vdd / 2, vdd * LOW, vdd * HIGH
            at_first = START + ramp / 2
            at_second = fall_at + ramp / 2
            for edge, sense, origin, start, stop in (("a", first, at_first, START, fall_at), ("b", second, at_second, fall_at, end)):
                control += [
                    f"meas tran cross_{edge}{k} when v(out{k})={half} {sense}=1 from={start}n to={stop}n",
                    f"let delay_{edge}{k} = cross_{edge}{k} - {origin}e-9",
                    f"meas tran slew_{edge}{k} trig v(out{k}) val={low if sense == 'rise' else high} {sense}=1 targ v(out{k}) val={high if sense == 'rise' else low} {sense}=1",
                    f"meas tran charge_{edge}{k} integ i(vdd{k}) from={start}n to={stop}n",
                    f"meas tran input_{edge}{k} integ i(vin{k}) from={start}n to={stop}n",
                    f"meas tran rest_{edge}{k} find i(vdd{k}) at={stop - 0.01}n",
                    f"meas tran restin_{edge}{k} find i(vin{k}) at={stop - 0.01}n",
                    f"meas tran level_{edge}{k} find v(out{k}) at={stop - 0.01}n",
                ]
                for name in ("delay", "slew", "charge", "input", "rest", "restin", "level"):
                    control.append(f"echo result {name}_{edge}{k} $&{name}_{edge}{k}")
    # a tight truncation-error limit: at 1 fF the output edges are 20 ps, and the default misses them by 5 ps
    lines.append(f".option method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol={vdd * 1e-9:.3g}")
    lines.append(".control")
    lines.append(f"save {' '.join(saved)}")
    lines.append(f"tran 1p {end}n 0 100p")
    lines += control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# an input without arcs is read at these biases, in steps of a tenth of the supply
CAP_STEPS = 10
CAP_HZ = 1e6


def cap_deck(cell, corner, pin):
    """an input that drives no output (an antenna diode's) held at each step from 0 to the
    supply, with its small-signal capacitance read at 1 MHz; the charge over the swing is the
    sum of these, so the capacitance does not hang on how a transient run steps past a diode"""
    _, vdd, _ = CORNERS[corner]
    lines = header(cell, corner, f"cap_{pin}")
    lines.append("vin in 0 dc 0 ac 1")
    lines.append(f"vdd vdd 0 {vdd}")
    nodes = []
    for port in cell.ports:
        if port == pin:
            nodes.append("in")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port in cell.inputs:
            nodes.append(f"side_{port}")
            lines.append(f"v{port} side_{port} 0 0")
        else:
            nodes.append(f"open_{port}")
    lines.append(f"x1 {' '.join(nodes)} {cell.name}")
    lines.append(".control")
    for step in range(CAP_STEPS + 1):
        lines += [
            f"alter vin dc = {vdd * step / CAP_STEPS:.6f}",
            f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
            f"let cap{step} = -imag(i(vin)) / (2 * pi * {CAP_HZ:g})",
            f"echo result cap{step} $&cap{step}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cap_result(cell, corner, pin, values, label, run_dir):
    """the charge from 0 to the supply over the supply, by the trapezoid rule; a slow input sees
    the same charge on either edge"""
    steps = [need(values, f"cap{step}", label, run_dir) for step in range(CAP_STEPS + 1)]
    if min(steps) <= 0:
        raise CharError(f"{label}: a capacitance at or below zero on {pin}")
    capacitance = (sum(steps) - (steps[0] + steps[-1]) / 2) / CAP_STEPS
    return {"kind": "cap", "pin": pin, "rise": capacitance, "fall": capacitance}


def spiceinit(run_dir):
    text = (CHAR / ".spiceinit").read_text()
    if "set num_threads=1" not in text:
        raise CharError("char/.spiceinit must set num_threads=1")
    (run_dir / ".spiceinit").write_text(text)


def ngspice(run_dir, deck_text, label):
    if shutil.which("ngspice") is None:
        raise CharError(f"{label}: ngspice is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise CharError(f"{label}: PDK_ROOT is not set")
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir)
    (run_dir / "deck.cir").write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=run_dir, capture_output=True, text=True, env=environment)
    (run_dir / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharError(f"{label}: ngspice exited with {result.returncode}; see {run_dir / 'deck.log'}")
    values = {}
    for raw in result.stdout.splitlines():
        match = RESULT.match(raw.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CharError(f"{label}: cannot read '{raw.strip()}' in {run_dir / 'deck.log'}")
    return values


def need(values, name, label, run_dir):
    if name not in values:
        raise CharError(f"{label}: ngspice gave no {name}; see {run_dir / 'deck.log'}")
    return values[name]


def leak_result(cell, corner, values, label, run_dir):
    found = []
    for index, state in enumerate(states(cell.inputs)):
        power = need(values, f"power{index}", label, run_dir)
        found.append({"state": state, "power_w": power})
    return {"kind": "leak", "states": found}


def arc_result(cell, corner, arc, values, label, run_dir):
    _, vdd, _ = CORNERS[corner]
    process = CORNERS[corner][0]
    window = WINDOW[process] * 1e-9
    first, second = ("rise", "fall") if arc["sense"] == "positive_unate" else ("fall", "rise")
    tables = {key: [[None] * len(LOADS) for _ in SLEWS] for key in (
        "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
        "capacitance_rise", "capacitance_fall")}
    for slew_index in range(len(SLEWS)):
        for load_index, load in enumerate(LOADS):
            k = f"{slew_index}{load_index}"
            for edge, sense in (("a", first), ("b", second)):
                get = lambda name: need(values, f"{name}_{edge}{k}", label, run_dir)
                level = get("level")
                target = vdd if sense == "rise" else 0.0
                if abs(level - target) > SETTLED * vdd:
                    raise CharError(f"{label}: {arc['output']} ends at {level:.3f} V after the {sense} edge at slew {SLEWS[slew_index]} ns and load {load} pF, not settled")
                delay, slew = get("delay"), get("slew")
                # with a slow input the output may cross half the supply before the input does, as
                # the NAND's Y rising at fast_1p65V_m40C, 2.5 ns and 1 fF; never before its edge began
                ramp = SLEWS[slew_index] / (HIGH - LOW) * 1e-9
                if delay <= -ramp / 2:
                    raise CharError(f"{label}: a delay of {delay * 1e12:.1f} ps, before the input's edge began, "
                                    f"at slew {SLEWS[slew_index]} ns and load {load} pF")
                if slew <= 0:
                    raise CharError(f"{label}: a transition at or below zero at slew {SLEWS[slew_index]} ns and load {load} pF")
                # energy from the supply less the settled leakage, and less the load's charge when it rises
                energy = -vdd * (get("charge") - get("rest") * window)
                if sense == "rise":
                    energy -= load * 1e-12 * vdd * vdd
                charge = abs(get("input") - get("restin") * window)
                tables[f"cell_{sense}"][slew_index][load_index] = delay
                tables[f"{sense}_transition"][slew_index][load_index] = slew
                tables[f"{sense}_power"][slew_index][load_index] = energy
                input_edge = "rise" if edge == "a" else "fall"
                tables[f"capacitance_{input_edge}"][slew_index][load_index] = charge / vdd
    return {"kind": "arc", **{key: arc[key] for key in ("output", "pin", "side", "sense", "when")}, "tables": tables}


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)


def run_job(cell, corner, deck, work):
    label = f"{cell.name} at {corner}, deck {deck}"
    run_dir = Path(work) / corner / cell.name / deck
    result_path = run_dir / "result.json"
    if result_path.exists():
        result_path.unlink()
    if deck == "leak":
        values = ngspice(run_dir, leak_deck(cell, corner), label)
        data = leak_result(cell, corner, values, label, run_dir)
    elif deck.startswith("cap_") and deck[4:] in cell.loads:
        pin = deck[4:]
        values = ngspice(run_dir, cap_deck(cell, corner, pin), label)
        data = cap_result(cell, corner, pin, values, label, run_dir)
    else:
        arc = cell.arc(deck)
        values = ngspice(run_dir, arc_deck(cell, corner, arc), label)
        data = arc_result(cell, corner, arc, values, label, run_dir)
    write_json(result_path, {"cell": cell.name, "corner": corner, "deck": deck, **data})
    return result_path


def load_cells(names, lef_dir, netlist_dir, table=None):
    table = table or cell_table()
    return [Cell(name, Path(lef_dir) / f"{name}.lef", Path(netlist_dir) / f"{name}.spice", table) for name in names]


def collect(cell, corner, work):
    results = []
    for deck in cell.decks():
        path = Path(work) / corner / cell.name / deck / "result.json"
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CharError(f"{cell.name} at {corner}, deck {deck}: no readable result ({error})")
        if (data.get("cell"), data.get("corner"), data.get("deck")) != (cell.name, corner, deck):
            raise CharError(f"{path} belongs to another run")
        results.append(data)
    return results


def write_liberty(cells, corner, work, output):
    process, vdd, temp = CORNERS[corner]
    text = liberty.library(corner, vdd, temp, SLEWS, LOADS, CAPACITANCE_POINT,
                           [(cell, collect(cell, corner, work)) for cell in cells])
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(f".{output.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, output)


def extract(cells, gds_dir, netlist_dir, log_dir, cores, config=None):
    """Run signoff extract, then replace only the netlists that changed, so make reruns only what it must."""
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH")
    # signoff empties its --out folder first, so the fresh netlists go beside it
    fresh = Path(log_dir).with_name(f"{Path(log_dir).name}-netlists")
    if fresh.exists():
        shutil.rmtree(fresh)
    command = ["signoff", "extract", str(config or "signoff/avrow.toml"), *cells, "--to", str(Path(fresh).resolve()),
               "--out", str(Path(log_dir).resolve()), "-j", str(cores)]
    if gds_dir is not None and config is None:
        command[3:3] = ["-D", f"cells={Path(gds_dir).resolve()}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CharError(f"signoff extract failed for {' '.join(cells)}:\n{result.stdout}{result.stderr}")
    Path(netlist_dir).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        made = fresh / f"{cell}.spice"
        if not made.is_file():
            raise CharError(f"signoff extract wrote no netlist for {cell}")
        kept = Path(netlist_dir) / f"{cell}.spice"
        if not kept.is_file() or kept.read_bytes() != made.read_bytes():
            shutil.copyfile(made, kept.with_name(f".{kept.name}.{os.getpid()}"))
            os.replace(kept.with_name(f".{kept.name}.{os.getpid()}"), kept)


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Characterise avrow cells on their extracted netlists and write Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)

    corners = commands.add_parser("corners", help="print the full names of the corners given")
    corners.add_argument("corners")

    netlists = commands.add_parser("extract", help="extract the cells with signoff into a netlist folder")
    netlists.add_argument("--cells", required=True)
    netlists.add_argument("--netlists", required=True, type=Path)
    netlists.add_argument("--log", required=True, type=Path)
    netlists.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)

    jobs = commands.add_parser("jobs", help="print one line per ngspice run: corner/cell/deck")
    jobs.add_argument("--corners", required=True)
    jobs.add_argument("--cells", required=True)
    jobs.add_argument("--lef-dir", required=True, type=Path)
    jobs.add_argument("--netlists", required=True, type=Path)

    run = commands.add_parser("run", help="one ngspice run")
    run.add_argument("job", help="corner/cell/deck")
    run.add_argument("--lef-dir", required=True, type=Path)
    run.add_argument("--netlists", required=True, type=Path)
    run.add_argument("--work", required=True, type=Path)

    lib = commands.add_parser("liberty", help="gather one corner's runs into a Liberty file")
    lib.add_argument("--corner", required=True)
    lib.add_argument("--cells", required=True)
    lib.add_argument("--lef-dir", required=True, type=Path)
    lib.add_argument("--netlists", required=True, type=Path)
    lib.add_argument("--work", required=True, type=Path)
    lib.add_argument("-o", "--output", required=True, type=Path)

    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        if args.command == "corners":
            print(" ".join(corner_names(args.corners)))
        elif args.command == "extract":
            extract(args.cells.split(), None, args.netlists, args.log, args.jobs)
        elif args.command == "jobs":
            for corner in corner_names(args.corners):
                for cell in load_cells(args.cells.split(), args.lef_dir, args.netlists):
                    for deck in cell.decks():
                        print(f"{corner}/{cell.name}/{deck}")
        elif args.command == "run":
            parts = args.job.split("/")
            if len(parts) != 3:
                raise CharError(f"a job is corner/cell/deck, not '{args.job}'")
            corner, name, deck = parts
            corner = corner_names(corner)[0]
            cell, = load_cells([name], args.lef_dir, args.netlists)
            run_job(cell, corner, deck, args.work)
        elif args.command == "liberty":
            corner, = corner_names(args.corner)
            write_liberty(load_cells(args.cells.split(), args.lef_dir, args.netlists), corner, args.work, args.output)
    except CharError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
