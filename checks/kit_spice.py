import os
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
