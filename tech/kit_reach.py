#!/usr/bin/env python3
"""How far each kit cell draws a layer past the left and right side of its prBoundary."""
import argparse
import os
import sys
from pathlib import Path

# the kit's layer and datatype numbers
BOUNDARY = ("prBoundary", 189, 4)
LAYERS = {"pSD": (14, 0), "NWell": (31, 0), "Activ": (1, 0)}
SIDES = ("left", "right")
KIT_GDS = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


class ReachError(Exception):
    pass


def read_reach(gds, layers=tuple(LAYERS)):
    """{cell: {layer: (left, right)}} in um, zero where the layer stays inside."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise ReachError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise ReachError(f"{gds}: cannot read as GDS ({error})")
    boundary_index = layout.find_layer(BOUNDARY[1], BOUNDARY[2])
    if boundary_index is None:
        raise ReachError(f"{gds}: no {BOUNDARY[0]} ({BOUNDARY[1]}/{BOUNDARY[2]}) in any cell")
    indices = {}
    for name in layers:
        if name not in LAYERS:
            raise ReachError(f"unknown layer {name}; known: {', '.join(LAYERS)}")
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            raise ReachError(f"{gds}: no {name} ({LAYERS[name][0]}/{LAYERS[name][1]}) in any cell")
        indices[name] = index

    reach = {}
    for cell in layout.each_cell():
        outline = cell.dbbox_per_layer(boundary_index)
        if outline.empty():
            continue
        reach[cell.name] = {}
        for name, index in indices.items():
            extent = cell.dbbox_per_layer(index)
            if extent.empty():
                reach[cell.name][name] = (0.0, 0.0)
                continue
            left = round(max(0.0, outline.left - extent.left), 3)
            right = round(max(0.0, extent.right - outline.right), 3)
            reach[cell.name][name] = (left, right)
    if not reach:
        raise ReachError(f"{gds}: no cell has a {BOUNDARY[0]}")
    return reach


def farthest(reach):
    """{(layer, side): (reach, cell)}, the greatest reach and the first cell by name that has it."""
    result = {}
    for cell in sorted(reach):
        for layer, sides in reach[cell].items():
            for side, value in zip(SIDES, sides):
                best = result.get((layer, side))
                if best is None or value > best[0]:
                    result[(layer, side)] = (value, cell)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", help="default: the kit's standard-cell GDS under PDK_ROOT")
    parser.add_argument("--layers", default=",".join(LAYERS))
    parser.add_argument("--abuts", action="store_true", help="print only the cells of greatest reach, as a TOML list")
    args = parser.parse_args()

    gds = args.gds
    if gds is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("kit_reach: PDK_ROOT is not set and no --gds was given")
        gds = Path(os.environ["PDK_ROOT"]) / KIT_GDS
    layers = [name for name in args.layers.split(",") if name]
    try:
        reach = read_reach(gds, layers)
    except ReachError as error:
        sys.exit(f"kit_reach: {error}")
    worst = farthest(reach)

    if args.abuts:
        cells = sorted({cell for value, cell in worst.values() if value > 0})
        print("abuts = [" + ", ".join(f'"{cell}"' for cell in cells) + "]")
        return

    print("cell " + " ".join(f"{layer}.{side}" for layer in layers for side in SIDES))
    for cell in sorted(reach):
        print(cell + " " + " ".join(f"{value:.3f}" for layer in layers for value in reach[cell][layer]))
    print()
    for layer in layers:
        for side in SIDES:
            value, cell = worst[(layer, side)]
            print(f"farthest {layer} {side} {value:.3f} {cell}")


if __name__ == "__main__":
    main()
