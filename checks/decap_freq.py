#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kit_spice import joined_lines, spice_number, spiceinit
from text_input import InputError, read_text

VDD = 1.2
LOW_HZ = 1e6
HIGH_HZ = 1e9
SEGMENTS = 8
# a decap must keep 90% of its 1 MHz capacitance at 1 GHz in both forms
MIN_SHARE = 0.90
# segmented and RF-mode shares of one cell may differ by 15 points
FORM_SPREAD = 0.15
# the simulated loss at 1 GHz against the hand estimate's, as a ratio either way
HAND_RATIO = 2.0
# drain step of the DC run that reads each channel's resistance
PROBE_V = 0.01
FORMS = ("segmented", "rf")
# instance parameters that Magic writes on a MOS device, each a number
PARAMS = {"w", "l", "ad", "as", "pd", "ps", "m", "ng", "pre_layout"}
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
FIGURE = re.compile(r"^(ac|dc) (\S+) (\S+)(?: (\S+))?$")
# a length sweep for the generator's fit, one device of each kind at the library's widths
SWEEP_WIDTHS = {"n": 0.60, "p": 1.24}
SWEEP_LENGTHS = [1.0 + 0.25 * step for step in range(11)]


class CheckError(Exception):
    pass


def number(text, where):
    value = spice_number(text)
    if value is None:
        raise CheckError(f"{where}: cannot read the number '{text}'")
    return value


class Device:
    def __init__(self, name, nodes, model, params, where):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params
        self.kind = MODELS[model]
        for key, value in params.items():
            if key not in PARAMS:
                raise CheckError(f"{where}: device {name} has the unknown parameter {key}")
            number(value, where)
        for key in ("w", "l"):
            if key not in params:
                raise CheckError(f"{where}: device {name} has no {key}")
        for key in ("m", "ng"):
            if key in params and number(params[key], where) != 1:
                raise CheckError(f"{where}: device {name} has {key}={params[key]}; the bench splits single devices only")
        self.w = number(params["w"], where)
        self.l = number(params["l"], where)

    def line(self, name, nodes, params):
        text = " ".join(f"{key}={value}" for key, value in params.items())
        return f"{name} {' '.join(nodes)} {self.model} {text}"


class Netlist:
    def __init__(self, cell, ports, devices, passives):
        self.cell, self.ports, self.devices, self.passives = cell, ports, devices, passives


def parse(path, cell):
    try:
        joined = joined_lines(read_text(path, "the extracted netlist"))
    except InputError as error:
        raise CheckError(f"{path} {error}") from None
    lines = [(number_, line.strip()) for number_, line in joined if line.strip() and not line.strip().startswith("*")]
    ports, devices, passives, ended = None, [], [], False
    for number_, line in lines:
        where = f"{path} line {number_}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise CheckError(f"{where}: expected one .subckt {cell}")
            ports = words[2:]
        elif ports is None or ended:
            raise CheckError(f"{where}: '{line}' lies outside the subcircuit {cell}")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5 or nodes[4] not in MODELS:
                raise CheckError(f"{where}: '{line}' is no sg13_lv_nmos or sg13_lv_pmos with four nodes")
            devices.append(Device(words[0], nodes[:4], nodes[4], params, where))
        elif head[0] in "cr" and len(words) == 4:
            number(words[3], where)
            passives.append(words)
        else:
            raise CheckError(f"{where}: cannot read '{line}'")
    if ports is None or not ended:
        raise CheckError(f"{path}: no complete .subckt {cell}")
    if sorted(ports) != ["VDD", "VSS"]:
        raise CheckError(f"{path}: {cell} has ports {' '.join(ports)}, not VDD and VSS")
    if not devices:
        raise CheckError(f"{path}: {cell} holds no device")
    for device in devices:
        gate, bulk = device.nodes[1], device.nodes[3]
        inner = [node for node in device.nodes if node not in ports]
        if inner or device.nodes[0] != bulk or device.nodes[2] != bulk or gate == bulk:
            raise CheckError(f"{path}: {device.name} is not a gate between VDD and VSS over a channel tied to its bulk")
        supply = "VSS" if device.kind == "n" else "VDD"
        if bulk != supply:
            raise CheckError(f"{path}: the {device.kind}-channel device {device.name} sits on {bulk}, not {supply}")
    for words in passives:
        if any(node not in ports for node in words[1:3]):
            raise CheckError(f"{path}: {words[0]} reaches a net that is not a port")
    return Netlist(cell, ports, devices, passives)


def segmented(device, rename):
    """the channel as SEGMENTS devices in series along its length; the inner nodes carry next
    to no junction, and a zero as is written as 1e-18 because the kit's model card would
    otherwise size both junctions of that segment itself"""
    drain, gate, source, bulk = (rename(node) for node in device.nodes)
    chain = [drain] + [rename(f"{device.name}_inner{index}") for index in range(1, SEGMENTS)] + [source]
    lines = []
    for index in range(SEGMENTS):
        params = dict(device.params)
        params["l"] = f"{device.l / SEGMENTS:.6e}"
        if index > 0:
            params.update(ad="1e-18", pd="0")
        if index < SEGMENTS - 1:
            params.update(**{"as": "1e-18", "ps": "0"})
        for key in ("as", "ad"):
            if key in params and number(params[key], device.name) == 0:
                params[key] = "1e-18"
        lines.append(device.line(f"{device.name}_{index}", [chain[index], gate, chain[index + 1], bulk], params))
    return lines


def radio(device, rename):
    params = dict(device.params, rfmode="1")
    return [device.line(device.name, [rename(node) for node in device.nodes], params)]


def ac_deck(netlist, form):
    """each device, and the wiring, on a supply of its own, so that one run gives every
    device's capacitance; the devices share no node but the ports, so this is the cell"""
    write = segmented if form == "segmented" else radio
    lines = [f"* {netlist.cell}, {form} form, typical corner", ".lib cornerMOSlv.lib mos_tt", ".temp 25"]
    groups = [(device.name, device) for device in netlist.devices]
    if netlist.passives:
        groups.append(("wiring", None))
    for name, device in groups:
        def rename(node, name=name):
            return f"{node}_{name}"
        if device is None:
            lines += [f"{words[0]}_wiring {rename(words[1])} {rename(words[2])} {words[3]}" for words in netlist.passives]
        else:
            lines += write(device, rename)
        lines += [f"v{name} {rename('VDD')} 0 dc {VDD} ac 1", f"vss{name} {rename('VSS')} 0 0"]
    lines.append(".control")
    for label, frequency in (("low", LOW_HZ), ("high", HIGH_HZ)):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for name, _ in groups:
            lines.append(f"let c_{label}_{name} = -imag(i(v{name})) / (2 * pi * {frequency:g}) * 1e15")
            lines.append(f"echo ac {label} {name} $&c_{label}_{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in groups]


def dc_deck(netlist):
    """each device alone with its gate and bulk as in the cell and its drain PROBE_V from its
    source toward the gate's level, so that the drain current gives the channel's resistance"""
    lines = [f"* {netlist.cell}, channel resistance of each device, typical corner",
             ".lib cornerMOSlv.lib mos_tt", ".temp 25"]
    level = {"VDD": VDD, "VSS": 0.0}
    for device in netlist.devices:
        name = device.name
        gate, bulk = level[device.nodes[1]], level[device.nodes[3]]
        step = PROBE_V if gate > bulk else -PROBE_V
        nodes = [f"d_{name}", f"g_{name}", f"b_{name}", f"b_{name}"]
        lines.append(device.line(name, nodes, dict(device.params)))
        lines += [f"vd{name} d_{name} 0 {bulk + step}", f"vg{name} g_{name} 0 {gate}", f"vb{name} b_{name} 0 {bulk}"]
    lines += [".control", "op"]
    for device in netlist.devices:
        lines += [f"let r_{device.name} = {PROBE_V} / abs(i(vd{device.name}))", f"echo dc {device.name} $&r_{device.name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(output, expected, where):
    """the echoed figures of a run: ('ac', 'low'|'high', group) or ('dc', device) to a float"""
    found = {}
    for raw in output.splitlines():
        line = raw.strip()
        if not line.startswith(("ac ", "dc ")):
            continue
        match = FIGURE.match(line)
        if not match:
            raise CheckError(f"{where}: cannot read '{line}'")
        kind, first, second, value = match.groups()
        key, text = ((kind, first, second), value) if kind == "ac" else ((kind, first), second)
        if text is None:
            raise CheckError(f"{where}: cannot read '{line}'")
        try:
            figure = float(text)
        except ValueError:
            raise CheckError(f"{where}: cannot read the figure in '{line}'") from None
        if not math.isfinite(figure) or figure <= 0:
            raise CheckError(f"{where}: '{line}' is no positive figure")
        if key in found:
            raise CheckError(f"{where}: '{line}' repeats a figure")
        found[key] = figure
    missing = [" ".join(key) for key in expected if key not in found]
    if missing:
        raise CheckError(f"{where}: no figure for {', '.join(missing)}")
    return found


def simulate(folder, deck, expected):
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("run.cir", "run.log"):
        (folder / old).unlink(missing_ok=True)
    spiceinit(folder)
    (folder / "run.cir").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, capture_output=True, text=True,
                            errors="replace", env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    said = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or said:
        raise CheckError(f"ngspice exited with {result.returncode} in {folder} "
                         f"({said[0] if said else 'no error line'}); see {folder / 'run.log'}")
    return figures(result.stdout, expected, str(folder / "run.log"))


class Cell:
    def __init__(self, netlist, forms, resistance):
        self.netlist = netlist
        self.forms = forms
        self.resistance = resistance

    @property
    def name(self):
        return self.netlist.cell

    def capacitance(self, form, label, group=None):
        groups = [group] if group else self.forms[form]["groups"]
        return sum(self.forms[form]["figures"][("ac", label, name)] for name in groups)

    def share(self, form, group=None):
        return self.capacitance(form, "high", group) / self.capacitance(form, "low", group)


def measure(netlist, run_dir, jobs):
    folder = run_dir / netlist.cell
    decks = {}
    for form in FORMS:
        deck, groups = ac_deck(netlist, form)
        expected = [("ac", label, name) for label in ("low", "high") for name in groups]
        decks[form] = (deck, expected, groups)
        folder.mkdir(parents=True, exist_ok=True)
        write = segmented if form == "segmented" else radio
        copy = [f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
        for device in netlist.devices:
            copy += write(device, lambda node: node)
        copy += [" ".join(words) for words in netlist.passives] + [".ends"]
        (folder / f"{netlist.cell}_{form}.spice").write_text("\n".join(copy) + "\n")
    expected_dc = [("dc", device.name) for device in netlist.devices]
    runs = {form: (folder / form, deck, expected) for form, (deck, expected, _) in decks.items()}
    runs["dc"] = (folder / "dc", dc_deck(netlist), expected_dc)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(simulate, *run) for key, run in runs.items()}
        results = {key: future.result() for key, future in futures.items()}
    forms = {form: {"figures": results[form], "groups": decks[form][2]} for form in FORMS}
    resistance = {device.name: results["dc"][("dc", device.name)] for device in netlist.devices}
    return Cell(netlist, forms, resistance)


def hand_share(resistance, capacitance, frequency=HIGH_HZ):
    """a channel reached from both ends is an RC line with R/12 as its lumped resistance; the
    share is the line's, Re(tanh(t)/t) with t = sqrt(j w R C) / 2, which is 1 / (1 + x^2) with
    x = w R C / 12 to first order"""
    theta = cmath.sqrt(1j * 2 * math.pi * frequency * resistance * capacitance) / 2
    return (cmath.tanh(theta) / theta).real


def corner_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance / 12 * capacitance)


def share_corner_hz(share, frequency=HIGH_HZ):
    """the corner of a lumped RC that keeps this share at the frequency, 1 / (1 + (f / fc)^2)"""
    return frequency * math.sqrt(share / (1 - share)) if share < 1 else math.inf


def judge(cells, pending, kit):
    """faults of the library's decaps, the least share among them, and the hand comparison of
    each cell; a row of `pending` (decapfreq:CELL) holds a decap that keeps too little"""
    faults, notes = [], []
    least = None
    for cell in cells:
        spread = abs(cell.share("segmented") - cell.share("rf"))
        if spread > FORM_SPREAD:
            faults.append(f"{cell.name}: the segmented and RF-mode shares differ by {spread * 100:.1f} points, "
                          f"more than {FORM_SPREAD * 100:.0f}")
        hand = hand_loss(cell)
        simulated = 1 - cell.share("segmented")
        ratio = simulated / hand if hand > 0 else math.inf
        if not 1 / HAND_RATIO <= ratio <= HAND_RATIO:
            faults.append(f"{cell.name}: the segmented form loses {simulated * 100:.2f}% at 1 GHz, the hand "
                          f"estimate {hand * 100:.2f}%, a ratio of {ratio:.2f} (1/{HAND_RATIO:g} to {HAND_RATIO:g} allowed)")
        if cell.name in kit:
            continue
        for form in FORMS:
            share = cell.share(form)
            if least is None or share < least[2]:
                least = (cell.name, form, share)
        worst = min(cell.share(form) for form in FORMS)
        row = f"decapfreq:{cell.name}"
        if worst < MIN_SHARE and row in pending:
            notes.append(f"{cell.name} keeps {worst * 100:.1f}% at 1 GHz, open on signoff/pending")
        elif worst < MIN_SHARE:
            faults.append(f"{cell.name} keeps {worst * 100:.1f}% of its 1 MHz capacitance at 1 GHz, "
                          f"less than {MIN_SHARE * 100:.0f}%, and signoff/pending has no row {row}")
        elif row in pending:
            faults.append(f"{cell.name} keeps {worst * 100:.1f}% at 1 GHz, so the row {row} must leave signoff/pending")
    return faults, notes, least


def hand_loss(cell):
    """the cell's lost share at 1 GHz by hand, each device's RC line weighted by its 1 MHz
    capacitance in the segmented form, the wiring lossless"""
    total = cell.capacitance("segmented", "low")
    lost = 0.0
    for device in cell.netlist.devices:
        capacitance = cell.capacitance("segmented", "low", device.name)
        lost += capacitance * (1 - hand_share(cell.resistance[device.name], capacitance * 1e-15))
    return lost / total


def pending_rows(path):
    if path is None:
        return set()
    rows = set()
    for line in read_text(path, "the pending list").splitlines():
        if line.strip() and not line.startswith("#"):
            rows.add(line.split()[0])
    return rows


def report(cells, faults, notes, least):
    lines = ["cell form 1MHz_fF 1GHz_fF share_pct"]
    for cell in cells:
        for form in FORMS:
            lines.append(f"{cell.name} {form} {cell.capacitance(form, 'low'):.2f} {cell.capacitance(form, 'high'):.2f} "
                         f"{cell.share(form) * 100:.1f}")
    lines.append("device kind w_um l_um rds_ohm c_fF hand_corner_GHz segmented_corner_GHz hand_share_pct "
                 "segmented_share_pct rf_share_pct")
    for cell in cells:
        for device in cell.netlist.devices:
            capacitance = cell.capacitance("segmented", "low", device.name)
            resistance = cell.resistance[device.name]
            lines.append(
                f"{cell.name}/{device.name} {device.kind} {device.w * 1e6:.3f} {device.l * 1e6:.3f} {resistance:.0f} "
                f"{capacitance:.2f} {corner_hz(resistance, capacitance * 1e-15) / 1e9:.2f} "
                f"{share_corner_hz(cell.share('segmented', device.name)) / 1e9:.2f} "
                f"{hand_share(resistance, capacitance * 1e-15) * 100:.1f} {cell.share('segmented', device.name) * 100:.1f} "
                f"{cell.share('rf', device.name) * 100:.1f}")
    for cell in cells:
        lines.append(f"hand {cell.name}: loss at 1 GHz {hand_loss(cell) * 100:.2f}% by hand, "
                     f"{(1 - cell.share('segmented')) * 100:.2f}% segmented")
    if least:
        lines.append(f"least share: {least[0]} {least[1]} {least[2] * 100:.1f}%")
    lines += notes + faults
    lines.append("DECAPFREQ FAIL" if faults else "DECAPFREQ PASS")
    return "\n".join(lines)


def sweep(run_dir, jobs):
    """shares of one device of each kind over finger lengths, and the length at which a finger
    would keep half its capacitance, 1 / (1 + (l / half)^4) fitted at each point"""
    netlists = []
    for kind, width in SWEEP_WIDTHS.items():
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        gate, bulk = ("VDD", "VSS") if kind == "n" else ("VSS", "VDD")
        for length in SWEEP_LENGTHS:
            name = f"sweep_{kind}_{length * 1000:.0f}"
            params = {"w": f"{width}u", "l": f"{length}u", "as": "0", "ad": "0"}
            device = Device("X0", [bulk, gate, bulk, bulk], model, params, name)
            netlists.append(Netlist(name, ["VDD", "VSS"], [device], []))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        cells = list(pool.map(lambda netlist: measure(netlist, run_dir, 1), netlists))
    lines = ["kind l_um form share_pct half_um"]
    least = {}
    for cell in cells:
        device = cell.netlist.devices[0]
        for form in FORMS:
            share = cell.share(form)
            half = device.l * 1e6 / (1 / share - 1) ** 0.25 if share < 1 else math.inf
            lines.append(f"{device.kind} {device.l * 1e6:.2f} {form} {share * 100:.2f} {half:.3f}")
            if 0.5 <= share <= 0.99:
                least[device.kind] = min(least.get(device.kind, math.inf), half)
    for kind in sorted(least):
        lines.append(f"half {kind} {least[kind]:.3f}")
    return "\n".join(lines)


def parse_args():
    parser = argparse.ArgumentParser(description="Capacitance of decaps at 1 MHz and 1 GHz, segmented and in RF mode.")
    parser.add_argument("--netlists", type=Path, help="folder of <cell>.spice from signoff extract")
    parser.add_argument("--cells", default="", help="cells, space-separated")
    parser.add_argument("--kit", default="", help="kit cells among them, shown but never judged")
    parser.add_argument("--pending", type=Path)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--sweep", action="store_true", help="the finger length sweep instead")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    return parser.parse_args()


def run(args):
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found on PATH")
    if args.sweep:
        return sweep(args.run_dir, args.jobs), 0
    names = args.cells.split()
    if args.netlists is None or not names:
        raise CheckError("--netlists and --cells are needed")
    kit = set(args.kit.split())
    if not kit <= set(names):
        raise CheckError(f"--kit names {' '.join(sorted(kit - set(names)))}, which --cells does not")
    pending = pending_rows(args.pending)
    netlists = []
    for name in names:
        path = args.netlists / f"{name}.spice"
        if not path.is_file():
            raise CheckError(f"netlist {path} not found")
        netlists.append(parse(path, name))
    cells = [measure(netlist, args.run_dir, args.jobs) for netlist in netlists]
    faults, notes, least = judge(cells, pending, kit)
    return report(cells, faults, notes, least), len(faults)


def main():
    args = parse_args()
    try:
        text, faults = run(args)
    except (CheckError, InputError) as error:
        print(f"decap frequency: {error}")
        print("DECAPFREQ FAIL")
        return 1
    print(text)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
