# Run by checks/block_access.py inside `openroad -python`, on a copy of the database.
#
# OpenROAD 26Q2's Python API hands back dbMPin.getPinAccess() and an access point's low and high
# types as bare SWIG pointers. They are read here through ctypes as what they point to: a
# libstdc++ std::vector of std::vector<dbAccessPoint *>, one for each pin-access index (the
# instances that share master, orientation and track offset), and an enum read from its first
# byte. Every pointer read must be one of the block's access points and each instance's
# preferred point must lie in its own class, or the probe stops; the caller then holds every
# point's types to its coordinates.

import ctypes
import os
import sys

import odb
from openroad import Design, Tech

PTR = ctypes.sizeof(ctypes.c_void_p)
POWER = ("POWER", "GROUND")
# block_access.py's PROBE_UNREADABLE
UNREADABLE = 3


def fail(message):
    print(f"block_access_probe: {message}", file=sys.stderr)
    sys.exit(1)


def vector_span(address):
    """begin and end of a libstdc++ std::vector at address"""
    begin = ctypes.c_void_p.from_address(address).value or 0
    end = ctypes.c_void_p.from_address(address + PTR).value or 0
    if end < begin or (end - begin) % PTR:
        fail(f"a std::vector at {address:#x} reads as begin {begin:#x}, end {end:#x}")
    return begin, end


def pin_access_classes(mpin, known):
    """the access points of mpin, one list for each pin-access index"""
    wrapped = mpin.getPinAccess()
    begin, end = vector_span(int(wrapped))
    inner = 3 * PTR
    if (end - begin) % inner:
        fail(f"the pin access of {mpin.getMTerm().getName()} is not a vector of vectors")
    classes = []
    for address in range(begin, end, inner):
        first, last = vector_span(address)
        points = []
        for slot in range(first, last, PTR):
            pointer = ctypes.c_void_p.from_address(slot).value
            if pointer not in known:
                fail(f"pin {mpin.getMTerm().getName()}: a pointer that is no access point of the block")
            points.append(known[pointer])
        classes.append(points)
    return classes


def access_type(wrapped):
    value = ctypes.c_uint8.from_address(int(wrapped)).value
    if value > 4:
        fail(f"an access type reads as {value}")
    return value


def main():
    path = os.environ.get("AVROW_ACCESS_DB")
    out = os.environ.get("AVROW_ACCESS_OUT")
    if not path or not out:
        fail("AVROW_ACCESS_DB and AVROW_ACCESS_OUT must be set")
    tech = Tech()
    design = Design(tech)
    try:
        design.readDb(path)
    except Exception as error:
        # OpenROAD 26Q2 crashes as it tears down a database that it read in part, so the probe
        # leaves at once with its own status, which block_access.py reports as an unreadable file
        print(f"block_access_probe: cannot read the database {path} ({type(error).__name__}: {error})",
              file=sys.stderr, flush=True)
        os._exit(UNREADABLE)
    block = design.getBlock()
    if block is None:
        fail(f"{path} holds no block")

    had_net = {}
    temporary = 0
    for inst in block.getInsts():
        for iterm in inst.getITerms():
            if iterm.getSigType() in POWER:
                continue
            had_net[(inst.getName(), iterm.getMTerm().getName())] = iterm.getNet() is not None
            if iterm.getNet() is None:
                net = odb.dbNet_create(block, f"avrow_access_temporary_{temporary}")
                if net is None:
                    fail("a temporary net could not be made")
                iterm.connect(net)
                temporary += 1

    design.evalTclString("pin_access")
    known = {int(ap.this): ap for ap in block.getAccessPoints()}
    if not known:
        fail("pin_access made no access point")

    # DBU, LAYER name H|V level, GRID layer x|y origin count step, MASTER name count, then
    # PIN instance master pin direction net|- box points, each followed by its AP x y layer low
    # high lines (database units, absolute; net - had no net), and END pins
    lines = [f"DBU {block.getDbUnitsPerMicron()}"]
    for layer in block.getTech().getLayers():
        if layer.getType() != "ROUTING":
            continue
        direction = {"HORIZONTAL": "H", "VERTICAL": "V"}.get(layer.getDirection())
        if direction is None:
            fail(f"layer {layer.getName()} has no preferred direction")
        lines.append(f"LAYER {layer.getName()} {direction} {layer.getRoutingLevel()}")
    for grid in block.getTrackGrids():
        name = grid.getTechLayer().getName()
        for i in range(grid.getNumGridPatternsX()):
            origin, count, step = grid.getGridPatternX(i)
            lines.append(f"GRID {name} x {origin} {count} {step}")
        for i in range(grid.getNumGridPatternsY()):
            origin, count, step = grid.getGridPatternY(i)
            lines.append(f"GRID {name} y {origin} {count} {step}")

    masters = {}
    for inst in block.getInsts():
        name = inst.getMaster().getName()
        masters[name] = masters.get(name, 0) + 1
    for name in sorted(masters):
        lines.append(f"MASTER {name} {masters[name]}")

    classes = {}
    pins = 0
    for inst in sorted(block.getInsts(), key=lambda i: i.getName()):
        master = inst.getMaster().getName()
        index = inst.getPinAccessIdx()
        x0, y0 = inst.getLocation()
        for iterm in inst.getITerms():
            if iterm.getSigType() in POWER:
                continue
            mterm = iterm.getMTerm()
            points = []
            for mpin in mterm.getMPins():
                key = (master, mterm.getName(), mpin.getId())
                if key not in classes:
                    classes[key] = pin_access_classes(mpin, known)
                if index >= len(classes[key]):
                    fail(f"{inst.getName()}/{mterm.getName()}: no access class {index}")
                points.extend(classes[key][index])
            own = {int(ap.this) for ap in points}
            for ap in iterm.getPrefAccessPoints():
                if int(ap.this) not in own:
                    fail(f"{inst.getName()}/{mterm.getName()}: its preferred point is not in its class")
            box = iterm.getBBox()
            net = iterm.getNet().getName() if had_net[(inst.getName(), mterm.getName())] else "-"
            lines.append(
                f"PIN {inst.getName()} {master} {mterm.getName()} {iterm.getIoType()} {net} "
                f"{box.xMin()} {box.yMin()} {box.xMax()} {box.yMax()} {len(points)}"
            )
            for ap in points:
                x, y = ap.getPoint()
                lines.append(
                    f"AP {x0 + x} {y0 + y} {ap.getLayer().getName()} "
                    f"{access_type(ap.getLowType())} {access_type(ap.getHighType())}"
                )
            pins += 1
    lines.append(f"END {pins}")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


try:
    main()
except SystemExit:
    raise
except Exception as error:  # any crash is a failure of the check, never a silent pass
    fail(f"{type(error).__name__}: {error}")
