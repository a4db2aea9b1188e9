#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402

# the table point that every specify delay is read at: input transition and load index
POINT = (1, 1)
BLOCK = re.compile(r"^([ \t]*)specify\b.*?^[ \t]*endspecify[ \t]*\n", re.M | re.S)


class SpecifyError(Exception):
    pass


def block(library_path, cell_name, indent="  "):
    library = liberty.read(library_path)
    cell = library.one("cell", cell_name)
    paths = []
    slew = load = None
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            rise, fall = timing.one("cell_rise"), timing.one("cell_fall")
            slew, load = rise.index(1)[POINT[0]], rise.index(2)[POINT[1]]
            path = f"({timing.attributes['related_pin']} => {pin.args[0]})"
            delays = f"({rise.values()[POINT[0]][POINT[1]]:.4f}, {fall.values()[POINT[0]][POINT[1]]:.4f})"
            when = timing.attributes.get("when")
            if when and "sdf_cond" not in timing.attributes:
                raise SpecifyError(f"arc {path} of {cell_name} has a when but no sdf_cond")
            condition = timing.attributes.get("sdf_cond")
            paths.append(f"{indent}  if ({condition}) {path} = {delays};" if when else f"{indent}  {path} = {delays};")
    if not paths:
        raise SpecifyError(f"{cell_name} has no timing arcs in {library_path}")
    lines = [
        f"{indent}// written by char/specify.py from {Path(library_path).name}, each delay at an input",
        f"{indent}// transition of {slew:g} ns and a load of {load:g} pF",
        f"{indent}specify",
        *paths,
        f"{indent}endspecify",
    ]
    return "\n".join(lines) + "\n"


def update(verilog_path, library_path, cell_name):
    text = Path(verilog_path).read_text()
    new = block(library_path, cell_name)
    comment = re.compile(r"^[ \t]*// written by char/specify\.py.*\n(?:[ \t]*//.*\n)?", re.M)
    text = comment.sub("", text)
    if BLOCK.search(text):
        text = BLOCK.sub(lambda match: new, text, count=1)
    elif "endmodule" in text:
        text = text.replace("endmodule", new + "endmodule", 1)
    else:
        raise SpecifyError(f"{verilog_path} has no endmodule")
    return text


def main():
    parser = argparse.ArgumentParser(description="Write a cell's specify block from a Liberty file's delay tables.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--check", action="store_true", help="fail when the file differs from what would be written")
    args = parser.parse_args()
    try:
        text = update(args.verilog, args.lib, args.cell)
    except (OSError, SpecifyError, liberty.LibertyError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    if args.check:
        if text != args.verilog.read_text():
            print(f"specify: {args.verilog} differs from the delays in {args.lib}", file=sys.stderr)
            return 1
        return 0
    temporary = args.verilog.with_name(f".{args.verilog.name}.new")
    temporary.write_text(text)
    temporary.replace(args.verilog)
    return 0


if __name__ == "__main__":
    sys.exit(main())
