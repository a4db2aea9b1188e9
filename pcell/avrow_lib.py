import importlib.util
import os
import re
import subprocess
import sys
import tempfile
from decimal import Decimal

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(ROOT, "tech", "sg13g2.toml")
CELLS = os.path.join(ROOT, "cells")
DEFAULT_BINARY = os.path.join(ROOT, "target", "release", "avrow")

TAP_SITES = (2, 3)
DECAP_SITES = (5, 45)
ANTENNA_W_NM = (480, 21390)
ANTENNA_L_NM = (480, 1080)
GRID_NM = 5

# tool arguments -> (layout, cell name), for the whole session
variants = {}


def binary_path():
    return os.path.abspath(os.environ.get("AVROW_BIN") or DEFAULT_BINARY)


def run_tool(arguments):
    binary = binary_path()
    if not (os.path.isfile(binary) and os.access(binary, os.X_OK)):
        raise RuntimeError(
            f"avrow: no executable binary at {binary} (build it with make avrow or set AVROW_BIN)"
        )

    with tempfile.TemporaryDirectory(prefix="avrow_pcell_") as folder:
        command = [binary, "cell", *arguments, "-o", folder, "--tech", TECH, "--cells", CELLS]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            message = result.stderr.strip() or f"exit status {result.returncode}"
            raise RuntimeError(f"avrow cell {' '.join(arguments)} failed: {message}")

        streams = [name for name in os.listdir(folder) if name.endswith(".gds")]
        if len(streams) != 1:
            raise RuntimeError(f"avrow cell {' '.join(arguments)} wrote {len(streams)} GDS files, not one")
        layout = pya.Layout()
        try:
            layout.read(os.path.join(folder, streams[0]))
        except RuntimeError as error:
            raise RuntimeError(f"avrow cell {' '.join(arguments)} wrote a GDS that does not read: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{streams[0]} holds {len(tops)} top cells, not one")
    return layout, tops[0].name


def variant(arguments):
    key = tuple(arguments)
    if key not in variants:
        variants[key] = run_tool(arguments)
    return variants[key]


def whole_sites(pcell, text, limits):
    low, high = limits
    value = text.strip()
    if not re.fullmatch(r"\d+", value) or not low <= int(value) <= high:
        raise ValueError(f"{pcell}: sites must be a whole number from {low} to {high}, not {text!r}")
    return str(int(value))


def length_nm(name, text, limits):
    low, high = limits
    value = text.strip()
    nm = Decimal(value) * 1000 if re.fullmatch(r"\d+(\.\d*)?|\.\d+", value) else None
    if nm is None or nm != nm.to_integral_value() or nm % GRID_NM or not low <= nm <= high:
        raise ValueError(f"AvAntenna: {name} must be a length from {low / 1000:g} to {high / 1000:g} um "
                         f"on the {GRID_NM} nm grid, not {text!r}")
    return int(nm)


def microns(nm):
    return f"{nm // 1000}.{nm % 1000:03d}"


class AvrowCell(pya.PCellDeclarationHelper):
    # KLayout passes an exception raised in cell_name to the caller of create_cell,
    # while one raised in produce or coerce_parameters only leaves an error text in
    # the cell, so the parameters are checked and the tool is run while naming
    def arguments(self):
        raise NotImplementedError

    def cell_name_impl(self):
        return variant(self.arguments())[1]

    def display_text_impl(self):
        values = [f"{declaration.name}={getattr(self, declaration.name)}" for declaration in self.get_parameters()]
        return " ".join([self.name(), *values])

    def produce_impl(self):
        source_layout, name = variant(self.arguments())
        source = source_layout.cell(name)
        scale = pya.ICplxTrans(source_layout.dbu / self.layout.dbu)
        for index in source_layout.layer_indexes():
            target = self.layout.layer(source_layout.get_info(index))
            self.cell.shapes(target).insert(source.begin_shapes_rec(index), scale)


class AvTap(AvrowCell):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeString, "Sites (2 to 3)", default="3")

    def arguments(self):
        return ["tap", "--sites", whole_sites("AvTap", self.sites, TAP_SITES)]


class AvTie(AvrowCell):
    def __init__(self):
        super().__init__()
        self.param("level", self.TypeString, "Level (hi or lo)", default="hi",
                   choices=[["hi", "hi"], ["lo", "lo"]])

    def arguments(self):
        level = self.level.strip()
        if level not in ("hi", "lo"):
            raise ValueError(f"AvTie: level must be hi or lo, not {self.level!r}")
        return ["tie" + level]


class AvDecap(AvrowCell):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeString, "Sites (5 to 45)", default="12")

    def arguments(self):
        return ["decap", "--sites", whole_sites("AvDecap", self.sites, DECAP_SITES)]


class AvSpare(AvrowCell):
    def arguments(self):
        return ["spare"]


class AvAntenna(AvrowCell):
    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, "W along the row (um, empty for av_antenna_2)", default="")
        self.param("l", self.TypeString, "L across the row (um, empty for av_antenna_2)", default="")

    def arguments(self):
        width, length = self.w.strip(), self.l.strip()
        if not width and not length:
            return ["antenna"]
        if not width or not length:
            raise ValueError(
                "AvAntenna: w and l must be given together, or both left empty for av_antenna_2 "
                f"(w {ANTENNA_W_NM[0] / 1000:g} to {ANTENNA_W_NM[1] / 1000:g} um, "
                f"l {ANTENNA_L_NM[0] / 1000:g} to {ANTENNA_L_NM[1] / 1000:g} um), "
                f"not w={self.w!r} and l={self.l!r}"
            )
        width_nm = length_nm("w", self.w, ANTENNA_W_NM)
        across_nm = length_nm("l", self.l, ANTENNA_L_NM)
        return ["antenna", "--w", microns(width_nm), "--l", microns(across_nm)]


class AvrowLibrary(pya.Library):
    def __init__(self):
        self.description = "avrow row cells for IHP SG13G2"
        for name, declaration in (("AvTap", AvTap), ("AvTie", AvTie), ("AvDecap", AvDecap),
                                  ("AvSpare", AvSpare), ("AvAntenna", AvAntenna)):
            self.layout().register_pcell(name, declaration())
        self.register("avrow")


if __name__ == "__main__":
    # KLayout runs every -r and -rm script in one shared namespace, so the script
    # loads itself as the module avrow_lib to keep its cache apart from the caller's names
    spec = importlib.util.spec_from_file_location("avrow_lib", os.path.abspath(__file__))
    module = importlib.util.module_from_spec(spec)
    sys.modules["avrow_lib"] = module
    spec.loader.exec_module(module)
else:
    AvrowLibrary()
