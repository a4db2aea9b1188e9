import os
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

ANNOTATION = re.compile(r"^Found (\d+) unannotated drivers\.(?:\s+\S+)*?\s+Found (\d+) partially unannotated drivers\."
                        r"(?:\s+\S+)*$")


def environment(odb, spef, sdc, libs):
    """the variables that load_routed.tcl reads"""
    return dict(os.environ, AVROW_LOAD_ODB=str(Path(odb).resolve()), AVROW_LOAD_SPEF=str(Path(spef).resolve()),
                AVROW_LOAD_SDC=str(Path(sdc).resolve()),
                AVROW_LOAD_LIBS=" ".join(str(Path(lib).resolve()) for lib in libs))


@dataclass
class Loaded:
    clocks: dict = field(default_factory=dict)
    unannotated: list = field(default_factory=list)
    partial: list = field(default_factory=list)
    counts: tuple = None

    def read(self, words):
        """True for one of load_routed.tcl's lines (the words after the prefix), False for another line, and a
        ValueError for one of its lines that is garbled"""
        if words[:1] == ["clock"]:
            try:
                period = Decimal(words[2]) if len(words) == 3 else None
            except InvalidOperation:
                period = None
            if period is None or not period.is_finite() or period <= 0:
                raise ValueError("a clock and its period")
            self.clocks[words[1]] = period
        elif words[:1] == ["unannotated"]:
            if len(words) != 4 or not words[3].isdigit():
                raise ValueError("a driver without parasitics")
            self.unannotated.append((words[1], words[2], int(words[3])))
        elif words[:1] == ["partial"]:
            if len(words) != 2:
                raise ValueError("a driver with partial parasitics")
            self.partial.append(words[1])
        elif words[:1] == ["annotation"]:
            match = ANNOTATION.match(" ".join(words[1:]))
            if not match:
                raise ValueError("the parasitics' annotation report")
            self.counts = (int(match[1]), int(match[2]))
        else:
            return False
        return True

    def problems(self):
        if self.counts is None:
            return ["the log has no report of the parasitics' annotation"]
        found = []
        if self.counts[0] != len(self.unannotated):
            found.append(f"{self.counts[0]} drivers without parasitics, but {len(self.unannotated)} listed")
        if self.counts[1] != len(self.partial):
            found.append(f"{self.counts[1]} drivers with partial parasitics, but {len(self.partial)} listed")
        if self.partial:
            found.append("drivers with partial parasitics: " + ", ".join(self.partial))
        loaded = [f"{pin} ({net}, {loads} loads)" for pin, net, loads in self.unannotated if net != "-" and loads]
        if loaded:
            found.append("drivers of loaded nets without parasitics: " + ", ".join(loaded))
        return found
