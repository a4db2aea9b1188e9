import os
import shutil
from pathlib import Path

STAND_IN = Path(__file__).resolve().parent / "cases" / "deck_crash"


def crashing_environment(part):
    """variables that put the stand-in klayout first on PATH, crashing the run of the deck script
    whose path holds part"""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise AssertionError("klayout is not on PATH")
    return {"PATH": f"{STAND_IN}{os.pathsep}{os.environ['PATH']}", "AVROW_TEST_KLAYOUT": klayout,
            "AVROW_TEST_CRASH_PART": part}
