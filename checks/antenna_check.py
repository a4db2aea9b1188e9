#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from kit_spice import joined_lines, spice_number
from text_input import InputError, read_text

GATE_TOLERANCE = 0.05
DIFFUSION_TOLERANCE = 0.10
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# the kit's antenna diodes by the terminal that is diffusion: dantenna's n+ is its cathode (second),
# dpantenna's p+ its anode (first)
DIODE_MODELS = {"dantenna": 1, "dpantenna": 0}
DECIMAL = re.compile(r"^\d+(\.\d+)?$")


class CheckError(Exception):
    pass


@dataclass
class LefPin:
    name: str
    line: int
    direction: str = ""
    use: str = ""
    model: str = ""
    gate: float | None = None
    diffusion: float | None = None


@dataclass
class Device:
    drain: str
    gate: str
    source: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Diode:
    diffusion: str
    parameters: dict = field(default_factory=dict)


def value(text, where):
    number = spice_number(text)
    if number is None:
        raise CheckError(f"{where}: '{text}' is not a number")
    return number


def read_lef(path, cell):
    """Signal pins of one macro with their antenna statements; areas in um2."""
    lines = read_text(path, "LEF").splitlines()
    pins = {}
    in_macro = False
    pin = None
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0] == "#":
            continue
        if words[:2] == ["MACRO", cell]:
            in_macro = True
        elif not in_macro:
            continue
        elif words[0] == "PIN" and pin is None:
            if len(words) != 2:
                raise CheckError(f"{where}: a PIN line needs one name")
            pin = LefPin(words[1], number)
        elif pin is not None and words[:2] == ["END", pin.name]:
            pins[pin.name] = pin
            pin = None
        elif pin is not None and words[0] in ("DIRECTION", "USE", "ANTENNAMODEL") and len(words) < 2:
            raise CheckError(f"{where}: cannot read '{line.strip()}'")
        elif pin is not None and words[0] == "DIRECTION":
            pin.direction = words[1]
        elif pin is not None and words[0] == "USE":
            pin.use = words[1]
        elif pin is not None and words[0] == "ANTENNAMODEL":
            if words[1:] != [words[1], ";"]:
                raise CheckError(f"{where}: cannot read '{line.strip()}'")
            pin.model = words[1]
        elif pin is not None and words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            if len(words) != 5 or words[2] != "LAYER" or words[4] != ";" or not DECIMAL.match(words[1]):
                raise CheckError(f"{where}: cannot read '{line.strip()}'")
            area = float(words[1])
            if words[0] == "ANTENNAGATEAREA":
                pin.gate = (pin.gate or 0.0) + area
            else:
                pin.diffusion = (pin.diffusion or 0.0) + area
        elif pin is not None and words[0].startswith("ANTENNA"):
            raise CheckError(f"{where}: {words[0]} is not read by this check")
        elif pin is None and words[:2] == ["END", cell]:
            ended = True
            break
    if not in_macro:
        raise CheckError(f"{path} has no macro {cell}")
    if not ended:
        raise CheckError(f"{path}: macro {cell} is cut short")
    return {name: pin for name, pin in pins.items() if pin.use == "SIGNAL"}


def read_netlist(path, cell):
    """MOS devices and antenna diodes of one subcircuit, by its pins' and nodes' names, upper-cased
    as SPICE reads them."""
    try:
        lines = joined_lines(read_text(path, "netlist"))
    except InputError as error:
        raise CheckError(f"{path} {error}") from None
    devices = []
    inside = False
    found = False
    for number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or keyword[0] not in "mxd":
            continue
        diode = next((word for word in words[1:] if word.lower() in DIODE_MODELS), None)
        model = diode or next((word for word in words[1:] if word.lower() in MOS_MODELS), None)
        if model is None:
            continue
        terminals = words[1:words.index(model)]
        parameters = {}
        for word in words[words.index(model) + 1:]:
            if "=" not in word:
                raise CheckError(f"{where}: cannot read '{word}'")
            key, text_value = word.split("=", 1)
            parameters[key.lower()] = value(text_value, where)
        if diode is not None:
            if len(terminals) != 2:
                raise CheckError(f"{where}: a diode needs two terminals, not {len(terminals)}")
            devices.append(Diode(terminals[DIODE_MODELS[diode.lower()]].upper(), parameters))
            continue
        if len(terminals) != 4:
            raise CheckError(f"{where}: a MOS device needs four terminals, not {len(terminals)}")
        drain, gate, source, _ = (terminal.upper() for terminal in terminals)
        devices.append(Device(drain, gate, source, parameters))
    if not found:
        raise CheckError(f"{path} has no subcircuit {cell}")
    return devices


def parameter(device, key, where):
    if key not in device.parameters:
        net = device.diffusion if isinstance(device, Diode) else device.gate
        raise CheckError(f"{where}: a device on {net} has no {key}")
    return device.parameters[key]


def gate_area(devices, net, where):
    """W times L of every gate on the net, in um2."""
    total = 0.0
    for device in devices:
        if isinstance(device, Device) and device.gate == net:
            multiplier = device.parameters.get("m", 1.0)
            total += parameter(device, "w", where) * parameter(device, "l", where) * multiplier * 1e12
    return total


def diffusion_area(devices, net, where):
    """Drain and source area on the net, and the diffusion of every antenna diode on it, in um2."""
    total = 0.0
    for device in devices:
        multiplier = device.parameters.get("m", 1.0)
        if isinstance(device, Diode):
            if device.diffusion == net:
                total += parameter(device, "w", where) * parameter(device, "l", where) * multiplier * 1e12
            continue
        if device.drain == net:
            total += parameter(device, "ad", where) * multiplier * 1e12
        if device.source == net:
            total += parameter(device, "as", where) * multiplier * 1e12
    return total


def compare(cell, pin, kind, given, reference, tolerance, source):
    label = f"{cell} {pin} {kind} area"
    if reference <= 0:
        return f"FAIL {label}: no {kind} on the net in {source}"
    # rounded so that a float's last bit does not print as -0.0%
    error = round((given - reference) / reference, 6) + 0.0
    line = f"{label} {given:.4f} um2, {source} {reference:.4f} um2 ({error:+.1%})"
    if abs(error) > tolerance:
        return f"FAIL {line}, more than {tolerance:.0%} apart"
    return f"ok   {line}"


def check_cell(cell, lef, schematic, extracted, lines):
    pins = read_lef(lef, cell)
    inputs = [pin for pin in pins.values() if pin.direction == "INPUT" or pin.gate is not None]
    outputs = [pin for pin in pins.values() if pin.direction == "OUTPUT" or pin.diffusion is not None]
    for pin in pins.values():
        if pin.direction not in ("INPUT", "OUTPUT"):
            lines.append(f"FAIL {cell} {pin.name}: direction '{pin.direction}' is not judged by this check")
    if not pins:
        lines.append(f"ok   {cell}: no signal pin")
        return

    if inputs:
        devices = read_netlist(schematic, cell)
        for pin in inputs:
            # an input on diffusion alone, such as an antenna diode's, is judged with the outputs
            if pin.gate is None and pin.diffusion is None:
                lines.append(f"FAIL {cell} {pin.name}: no ANTENNAGATEAREA or ANTENNADIFFAREA in {lef}")
                continue
            if pin.gate is None:
                if gate_area(devices, pin.name.upper(), schematic) > 0:
                    lines.append(f"FAIL {cell} {pin.name}: drives gates in the schematic but has no ANTENNAGATEAREA in {lef}")
                continue
            if pin.model != "OXIDE1":
                lines.append(f"FAIL {cell} {pin.name}: ANTENNAMODEL is '{pin.model}', not OXIDE1")
            reference = gate_area(devices, pin.name.upper(), schematic)
            lines.append(compare(cell, pin.name, "gate", pin.gate, reference, GATE_TOLERANCE, "schematic"))

    if outputs:
        devices = read_netlist(extracted, cell)
        for pin in outputs:
            if pin.diffusion is None:
                lines.append(f"FAIL {cell} {pin.name}: no ANTENNADIFFAREA in {lef}")
                continue
            reference = diffusion_area(devices, pin.name.upper(), extracted)
            lines.append(compare(cell, pin.name, "diffusion", pin.diffusion, reference, DIFFUSION_TOLERANCE,
                                 "extracted"))


def main():
    parser = argparse.ArgumentParser(
        description="Hold the antenna areas of avrow's LEF pins to the schematic's gates and the extracted "
                    "netlist's drain and source areas.")
    parser.add_argument("--lef", required=True, help="LEF of a cell, with {cell} for its name")
    parser.add_argument("--schematic", required=True, help="CDL of a cell, with {cell} for its name")
    parser.add_argument("--extracted", required=True, help="extracted SPICE of a cell, with {cell} for its name")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args()

    lines = []
    for cell in args.cells:
        paths = [Path(template.replace("{cell}", cell)) for template in (args.lef, args.schematic, args.extracted)]
        try:
            check_cell(cell, *paths, lines)
        except (CheckError, InputError) as error:
            lines.append(f"FAIL {cell}: {error}")
        except Exception as error:
            lines.append(f"FAIL {cell}: the check crashed: {type(error).__name__}: {error}")
    for line in lines:
        print(line)
    failed = [line for line in lines if line.startswith("FAIL")]
    print(f"ANTENNA {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
