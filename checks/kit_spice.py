import os
import re
from pathlib import Path

from text_input import InputError, read_text


def spiceinit(folder):
    """the kit's ngspice setup in the run folder, with one thread a run where the kit keeps two
    busy; a missing PDK_ROOT or setup is an InputError"""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise InputError(f"the kit's ngspice setup {kit} is missing")
    (Path(folder) / ".spiceinit").write_text(read_text(kit, "ngspice setup") + "\nset num_threads=1\n")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def spice_number(text):
    """a SPICE value with its scale suffix (2.4u, 79.8f, 1e-18) as a float, or None"""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def joined_lines(text):
    """(line number, text) of each line with its '+' continuations joined on; a continuation
    with no line before it is an InputError naming its line"""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise InputError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines
