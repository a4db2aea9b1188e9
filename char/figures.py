#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from characterise import CORNERS, CharError, header, need, ngspice  # noqa: E402

# the tie_dc and decap_ac benches' conditions
TIE_LOAD_UA = 10
DECAP_HZ = 1e6


def nodes(cell, names):
    return " ".join(names.get(port, f"open_{port}") for port in cell.ports)


def decap_deck(cell, corner):
    _, vdd, _ = CORNERS[corner]
    lines = header(cell, corner, "figures")
    lines += [
        f"vdd vdd 0 dc {vdd} ac 1",
        f"xdut {nodes(cell, {'VDD': 'vdd', 'VSS': '0'})} {cell.name}",
        ".control",
        "op",
        # a source's current is positive into its + node, so the supply delivers -i
        "let leak = -i(vdd)",
        "echo result leak $&leak",
        f"ac lin 1 {DECAP_HZ:g} {DECAP_HZ:g}",
        "let cap = -imag(i(vdd)) / (2 * pi * real(frequency))",
        "echo result cap $&cap",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tie_deck(cell, corner, pin, level):
    """one copy loaded by 10 uA, drawn from a high tie and driven into a low one, and an
    unloaded copy on a supply of its own for the leakage"""
    _, vdd, _ = CORNERS[corner]
    lines = header(cell, corner, "figures")
    load = f"iload out 0 {TIE_LOAD_UA}u" if level else f"iload 0 out {TIE_LOAD_UA}u"
    lines += [
        f"vdd vdd 0 {vdd}",
        f"vleak vleak 0 {vdd}",
        load,
        f"xload {nodes(cell, {pin: 'out', 'VDD': 'vdd', 'VSS': '0'})} {cell.name}",
        f"xleak {nodes(cell, {pin: 'idle', 'VDD': 'vleak', 'VSS': '0'})} {cell.name}",
        ".control",
        "op",
        "let level = v(out)",
        "let leak = -i(vleak)",
        "echo result level $&level",
        "echo result leak $&leak",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tie_output(cell):
    """the single output whose function is a constant, and its level"""
    constants = [(pin, function.text.strip()) for pin, function in cell.outputs.items()
                 if function.text.strip() in ("0", "1")]
    if len(constants) != 1 or len(cell.outputs) != 1:
        raise CharError(f"{cell.name}: a tie must have exactly one output, a constant")
    pin, text = constants[0]
    return pin, int(text)


def measure(cell, corner, run_dir):
    """The figures that the specification states for the cell's kind, as (figure, value, unit)
    rows, or an empty list for a kind without any."""
    label = f"{cell.name} at {corner}, stated figures"
    _, vdd, _ = CORNERS[corner]
    if cell.footprint == "decap":
        values = ngspice(Path(run_dir), decap_deck(cell, corner), label)
        capacitance = need(values, "cap", label, run_dir) * 1e15
        leakage = need(values, "leak", label, run_dir) * 1e12
        if capacitance <= 0:
            raise CharError(f"{label}: a capacitance at or below zero")
        return [
            ("capacitance at 1 MHz", capacitance, "fF"),
            ("capacitance per um2 of cell", capacitance / cell.area, "fF/um2"),
            ("leakage", leakage, "pA"),
            ("leakage per fF", leakage / capacitance, "pA/fF"),
        ]
    if cell.footprint in ("tiehi", "tielo"):
        pin, level = tie_output(cell)
        values = ngspice(Path(run_dir), tie_deck(cell, corner, pin, level), label)
        voltage = need(values, "level", label, run_dir)
        leakage = need(values, "leak", label, run_dir) * 1e12
        if level:
            shift = ("VDD minus " + pin, (vdd - voltage) * 1e3, "mV")
            drawn = f"level of {pin} with {TIE_LOAD_UA} uA drawn"
        else:
            shift = (pin + " minus VSS", voltage * 1e3, "mV")
            drawn = f"level of {pin} with {TIE_LOAD_UA} uA driven in"
        return [(drawn, voltage, "V"), (shift[0] + f", {TIE_LOAD_UA} uA", shift[1], shift[2]), ("leakage", leakage, "pA")]
    return []


def method(cell):
    if cell.footprint == "decap":
        return ("an operating point for the leakage, the current that the supply delivers, and an AC run at 1 MHz "
                "with 1 V on the supply for the capacitance, -Im(I) / (2 pi f), as the decap_ac bench measures")
    if cell.footprint in ("tiehi", "tielo"):
        return (f"an operating point with {TIE_LOAD_UA} uA on the output for the level, and an unloaded copy "
                "on a supply of its own for the leakage, as the tie_dc bench measures")
    return ""
