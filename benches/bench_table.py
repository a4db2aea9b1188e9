#!/usr/bin/env python3
"""The README's table of the three benches at every corner: our figure, the kit's and their ratio,
read from the runs of the library's last signoff run (build/signoff/avrow/spec/BENCH/CORNER/run.log).

Every ratio is taken here as ours over the kit's, and where the bench prints one of its own, the two
must agree within 0.1%, so a row read from the wrong figure or in the wrong order fails."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "checks"))
from text_input import InputError, read_text  # noqa: E402

HEADER = "| bench | figure | corner | ours | kit's | ours over kit's |"
# bench, figure as the table names it, our figure, the kit's, the bench's own ratio (or None), the
# kit's cell
ROWS = [
    ("tie_dc", "VDD minus L_HI, av_tiehi and sg13g2_tiehi (mV)", "hi_drop_mv", "kit_hi_drop_mv", None, "sg13g2_tiehi"),
    ("tie_dc", "L_LO minus VSS, av_tielo and sg13g2_tielo (mV)", "lo_rise_mv", "kit_lo_rise_mv", None, "sg13g2_tielo"),
    ("tie_dc", "leakage, av_tiehi and sg13g2_tiehi (pA)", "hi_leak_pa", "kit_hi_leak_pa", "hi_leak_ratio", "sg13g2_tiehi"),
    ("tie_dc", "leakage, av_tielo and sg13g2_tielo (pA)", "lo_leak_pa", "kit_lo_leak_pa", "lo_leak_ratio", "sg13g2_tielo"),
    ("decap_ac", "capacitance, av_decap_12 and sg13g2_decap_8 (fF)", "d12_cap_ff", "kit_d8_cap_ff", None, "sg13g2_decap_8"),
    ("decap_ac", "density, av_decap_12 and sg13g2_decap_8 (fF/um2)", "d12_density_ff_um2", "kit_d8_density_ff_um2",
     "d12_density_ratio", "sg13g2_decap_8"),
    ("decap_ac", "leakage, av_decap_12 and sg13g2_decap_8 (pA)", "d12_leak_pa", "kit_d8_leak_pa", None, "sg13g2_decap_8"),
    ("decap_ac", "leakage per fF, av_decap_12 and sg13g2_decap_8 (pA/fF)", "d12_leak_per_ff_pa", "kit_d8_leak_per_ff_pa",
     "d12_leak_per_ff_ratio", "sg13g2_decap_8"),
    ("spare_arcs", "worst A/B to X, av_spare_x2n2 and sg13g2_xor2_1 (ps)", "xor_worst_ps", "kit_xor_worst_ps",
     "xor_delay_ratio", "sg13g2_xor2_1"),
    ("spare_arcs", "worst C/D to Y, av_spare_x2n2 and sg13g2_nand2_1 (ps)", "nand_worst_ps", "kit_nand_worst_ps",
     "nand_delay_ratio", "sg13g2_nand2_1"),
]
# each of our figures that has the kit's beside it: (bench, ours) -> (kit's figure, kit's cell)
KIT_FIGURES = {(bench, ours): (kit, cell) for bench, _, ours, kit, _, cell in ROWS}
# the other decaps, which the bench holds to sg13g2_decap_8 by density and leakage per fF alone
RATIO_ROWS = [
    ("decap_ac", "capacitance of av_decap_6 (fF); its density and leakage per fF over sg13g2_decap_8's", "d6_cap_ff",
     ("d6_density_ratio", "d6_leak_per_ff_ratio")),
    ("decap_ac", "capacitance of av_decap_24 (fF); its density and leakage per fF over sg13g2_decap_8's", "d24_cap_ff",
     ("d24_density_ratio", "d24_leak_per_ff_ratio")),
]
AGREE = 1e-3
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a run's log; a name printed twice or a value that is no
    finite number fails."""
    try:
        text = read_text(path, "a bench's log")
    except InputError as error:
        raise TableError(str(error))
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise TableError(f"{path} line {number}: '{raw}' for {name} is no number")
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {name} is {raw}")
        if name in found:
            raise TableError(f"{path} line {number}: {name} is printed twice")
        found[name] = value
    return found


def need(found, name, path):
    if name not in found:
        raise TableError(f"{path} prints no {name}")
    return found[name]


def ratio(ours, theirs, printed, where):
    if theirs == 0:
        raise TableError(f"{where}: the kit's figure is 0, so there is no ratio")
    value = ours / theirs
    if printed is not None and abs(value - printed) > AGREE * abs(printed):
        raise TableError(f"{where}: ours over the kit's is {value:.4g}, but the bench prints {printed:.4g}")
    return value


def table(spec, corners):
    runs = {}
    for bench in sorted({row[0] for row in ROWS + RATIO_ROWS}):
        for corner in corners:
            path = Path(spec) / bench / corner / "run.log"
            runs[bench, corner] = (figures(path), path)
    lines = [HEADER, "|---|---|---|---|---|---|"]
    for bench, label, ours_name, kit_name, ratio_name, _ in ROWS:
        for index, corner in enumerate(corners):
            found, path = runs[bench, corner]
            ours, theirs = need(found, ours_name, path), need(found, kit_name, path)
            printed = need(found, ratio_name, path) if ratio_name else None
            value = ratio(ours, theirs, printed, f"{path}, {ours_name} over {kit_name}")
            first = (bench, label) if index == 0 else ("", "")
            lines.append(f"| {first[0]} | {first[1]} | {corner} | {ours:.4g} | {theirs:.4g} | {value:.3f} |")
    for bench, label, ours_name, ratio_names in RATIO_ROWS:
        for index, corner in enumerate(corners):
            found, path = runs[bench, corner]
            ours = need(found, ours_name, path)
            shown = " and ".join(f"{need(found, name, path):.3f}" for name in ratio_names)
            first = (bench, label) if index == 0 else ("", "")
            lines.append(f"| {first[0]} | {first[1]} | {corner} | {ours:.4g} | | {shown} |")
    return lines


def check(lines, readme):
    """The README's table must be the one just made, line for line."""
    try:
        text = read_text(readme, "the README")
    except InputError as error:
        raise TableError(str(error))
    given = text.splitlines()
    if HEADER not in given:
        raise TableError(f"{readme} has no table headed '{HEADER}'")
    start = given.index(HEADER)
    end = start
    while end < len(given) and given[end].startswith("|"):
        end += 1
    shown = given[start:end]
    for number, (made, held) in enumerate(zip(lines, shown), start + 1):
        if made != held:
            return [f"{readme} line {number} reads '{held}', the last signoff run gives '{made}'"]
    if len(lines) != len(shown):
        return [f"{readme}'s table has {len(shown)} lines, the last signoff run gives {len(lines)}"]
    return []


def main():
    parser = argparse.ArgumentParser(description="The benches' figures, ours beside the kit's, at every corner.")
    parser.add_argument("--spec", required=True, type=Path, help="the spec folder of the library's signoff run")
    parser.add_argument("--corners", required=True, help="corner names, space-separated, in the table's order")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--check", type=Path, help="a README whose table must be this one")
    args = parser.parse_args()
    try:
        corners = args.corners.split()
        if not corners:
            raise TableError("no corner given")
        lines = table(args.spec, corners)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        temporary = args.out.with_name(f".{args.out.name}.new")
        temporary.write_text("\n".join(lines) + "\n")
        temporary.replace(args.out)
        faults = check(lines, args.check) if args.check else []
    except TableError as error:
        print(f"bench table: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"bench table: {fault}", file=sys.stderr)
    print(f"bench table: {len(lines) - 2} lines at {len(corners)} corners written to {args.out}"
          + (f"; {args.check} {'differs' if faults else 'agrees'}" if args.check else ""))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
