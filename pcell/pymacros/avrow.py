# $autorun
# $description: avrow PCell library
# KLayout runs this at start-up when KLAYOUT_PATH names the pcell folder.
import os
import runpy

runpy.run_path(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "avrow_lib.py"),
               run_name="__main__")
