import json
import os
import sys
import traceback

import pya

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
cases = os.path.join(root, "tests", "cases", "pcell")
cli = os.environ.get("AVROW_TEST_CLI")
out = os.environ.get("AVROW_TEST_OUT")
run_log = os.environ.get("AVROW_TEST_RUN_LOG")
REQUEST = 'ly = pya.Layout(); ly.create_cell("AvDecap", "avrow", {"sites": "12"})'
failures = []
count = 0


def check(name, function, *arguments):
    global count
    count += 1
    try:
        problems = function(*arguments) or []
    except Exception:
        problems = ["raised " + traceback.format_exc().strip().replace("\n", "\n    ")]
    if problems:
        failures.append(name)
        print(f"FAIL {name}")
        for problem in problems:
            print(f"    {problem}")
    else:
        print(f"PASS {name}")
    sys.stdout.flush()


def runs():
    with open(run_log) as log:
        lines = [line.rstrip("\n").rstrip("\t").split("\t") for line in log if line.strip()]
    return [tuple(words[:words.index("-o")]) for words in lines]


def runs_of(arguments):
    return runs().count(("cell", *arguments))


def drawn_layers(layout, cell):
    content = {}
    for index in layout.layer_indexes():
        shapes = sum(1 for _ in cell.begin_shapes_rec(index).each())
        if not shapes:
            continue
        info = layout.get_info(index)
        texts = sorted((text.string, str(text.trans), text.size, text.font, text.halign, text.valign)
                       for text in pya.Texts(cell.begin_shapes_rec(index)).each())
        content[f"{info.layer}/{info.datatype}"] = (pya.Region(cell.begin_shapes_rec(index)), texts, shapes)
    return content


def compare(pcell_layout, pcell_cell, stream):
    problems = []
    cli_layout = pya.Layout()
    cli_layout.read(stream)
    tops = cli_layout.top_cells()
    if len(tops) != 1:
        return [f"{stream} holds {len(tops)} top cells"]
    cli_cell = tops[0]

    if pcell_cell.name != cli_cell.name:
        problems.append(f"cell name {pcell_cell.name} against {cli_cell.name}")
    if pcell_layout.dbu != cli_layout.dbu:
        problems.append(f"dbu {pcell_layout.dbu} against {cli_layout.dbu}")
    if pcell_cell.dbbox() != cli_cell.dbbox():
        problems.append(f"box {pcell_cell.dbbox()} against {cli_cell.dbbox()}")

    ours = drawn_layers(pcell_layout, pcell_cell)
    theirs = drawn_layers(cli_layout, cli_cell)
    if not theirs:
        problems.append(f"{stream} has no shapes")
    if sorted(ours) != sorted(theirs):
        problems.append(f"layers {sorted(ours)} against {sorted(theirs)}")
    for layer in sorted(set(ours) & set(theirs)):
        region, texts, shapes = ours[layer]
        cli_region, cli_texts, cli_shapes = theirs[layer]
        xor = region ^ cli_region
        if not xor.is_empty():
            problems.append(f"layer {layer}: XOR has {xor.count()} polygons, first {xor[0]}")
        if texts != cli_texts:
            problems.append(f"layer {layer}: texts {texts} against {cli_texts}")
        if shapes != cli_shapes:
            problems.append(f"layer {layer}: {shapes} shapes against {cli_shapes}")
    return problems


def stream_of(name):
    folder = os.path.join(cli, name)
    streams = [entry for entry in os.listdir(folder) if entry.endswith(".gds")]
    if len(streams) != 1:
        raise RuntimeError(f"{folder} holds {len(streams)} GDS files, not one")
    return os.path.join(folder, streams[0])


def same_as_cli(variant):
    layout = pya.Layout()
    cell = layout.create_cell(variant["pcell"], "avrow", variant["parameters"])
    if cell is None:
        return ["create_cell gave no cell"]
    return compare(layout, cell, stream_of(variant["name"]))


def request_line():
    namespace = {"pya": pya}
    exec(REQUEST, namespace)
    layout = namespace["ly"]
    cells = list(layout.each_cell())
    if len(cells) != 1:
        return [f"{len(cells)} cells after the line"]
    shapes = sum(cells[0].shapes(index).size() for index in layout.layer_indexes())
    if cells[0].name != "av_decap_12" or shapes == 0:
        return [f"cell {cells[0].name} with {shapes} shapes"]


def refused(case):
    library = pya.Library.library_by_name("avrow")
    layout = pya.Layout()
    library_cells = library.layout().cells()
    before = len(runs())
    try:
        cell = layout.create_cell(case["pcell"], "avrow", case["parameters"])
    except RuntimeError as error:
        message = str(error)
    else:
        return [f"no error, cell {cell.name if cell else None}"]
    problems = [f"message lacks {word!r}: {message.splitlines()[0]}"
                for word in case["words"] if word not in message]
    if layout.cells() or layout.layers():
        problems.append(f"{layout.cells()} cells and {layout.layers()} layers left in the layout")
    if library.layout().cells() != library_cells:
        problems.append("a cell was left in the library")
    if len(runs()) != before:
        problems.append("the binary ran")
    return problems


def one_run():
    arguments = ("decap", "--sites", "7")
    if runs_of(arguments):
        return ["decap 7 ran before the check"]
    first = pya.Layout()
    top = first.create_cell("TOP")
    decap = first.create_cell("AvDecap", "avrow", {"sites": "7"})
    again = first.create_cell("AvDecap", "avrow", {"sites": "7"})
    top.insert(pya.CellInstArray(decap.cell_index(), pya.Trans(0, 0)))
    top.insert(pya.CellInstArray(again.cell_index(), pya.Trans(0, 5000)))
    second = pya.Layout()
    other = second.create_cell("AvDecap", "avrow", {"sites": "7"})
    respelt = second.create_cell("AvDecap", "avrow", {"sites": " 7 "})
    problems = [f"{cell.name} is empty" for cell in (decap, other, respelt) if cell.bbox().empty()]
    if again.cell_index() != decap.cell_index():
        problems.append("a second create_cell of one variant gave another cell")
    pya.Library.library_by_name("avrow").refresh()
    if runs_of(arguments) != 1:
        problems.append(f"decap 7 ran {runs_of(arguments)} times")
    for layout in (first, second):
        problems += [f"{cell.name} is empty after a refresh" for cell in layout.each_cell() if cell.bbox().empty()]
    if len(list(top.each_inst())) != 2:
        problems.append("TOP does not hold two instances")

    antenna = ("antenna", "--w", "1.200", "--l", "0.800")
    for spelling in ({"w": "1.2", "l": "0.8"}, {"w": "1.20", "l": "0.80"}):
        second.create_cell("AvAntenna", "avrow", spelling)
    if runs_of(antenna) != 1:
        problems.append(f"AvAntenna 1.2 by 0.8 ran {runs_of(antenna)} times")
    return problems


def tap_widths_apart():
    layout = pya.Layout()
    top = layout.create_cell("TOP")
    for index, sites in enumerate(("2", "3")):
        tap = layout.create_cell("AvTap", "avrow", {"sites": sites})
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(index * 5000, 0)))
    path = os.path.join(out, "taps.gds")
    layout.write(path)
    written = pya.Layout()
    written.read(path)
    names = sorted(cell.name for cell in written.each_cell())
    if names != ["TOP", "av_tap", "av_tap_2"]:
        return [f"{path} holds the cells {names}"]


def no_repeat():
    seen = runs()
    repeated = sorted({run for run in seen if seen.count(run) > 1})
    if not seen:
        return ["the run log is empty"]
    if repeated:
        return [f"ran more than once: {repeated}"]


def fails(pcell, parameters, text):
    layout = pya.Layout()
    try:
        layout.create_cell(pcell, "avrow", parameters)
    except RuntimeError as error:
        message = str(error)
    else:
        return ["no error"]
    problems = []
    if text not in message:
        problems.append(f"message lacks {text!r}: {message.splitlines()[0]}")
    if layout.cells():
        problems.append(f"{layout.cells()} cells left in the layout")
    return problems


# a copy of the library in a tree without target/, then stand-in binaries
if os.environ.get("AVROW_TEST_DEFAULT_BIN"):
    default_binary = os.environ["AVROW_TEST_DEFAULT_BIN"]
    check(f"a missing binary at the default path is named ({default_binary})",
          fails, "AvDecap", {"sites": "12"}, default_binary)
    os.environ["AVROW_BIN"] = os.environ["AVROW_TEST_ABSENT_BIN"]
    check(f"a missing AVROW_BIN is named ({os.environ['AVROW_BIN']})", fails, "AvTap", {}, os.environ["AVROW_BIN"])
    os.environ["AVROW_BIN"] = os.environ["AVROW_TEST_FAILING_BIN"]
    check("a failing binary's message is passed on", fails, "AvTie", {"level": "lo"}, "stand-in failure")
    os.environ["AVROW_BIN"] = os.environ["AVROW_TEST_GARBLED_BIN"]
    check("a GDS that does not read is an error", fails, "AvSpare", {}, "a GDS that does not read")
else:
    with open(os.path.join(cases, "variants.json")) as source:
        variants = json.load(source)
    with open(os.path.join(cases, "bad_parameters.json")) as source:
        bad_parameters = json.load(source)

    for variant in variants:
        check(f"{variant['pcell']} {variant['parameters']} equals avrow cell {' '.join(variant['command'])}",
              same_as_cli, variant)
    check("the request's create_cell line gives a non-empty av_decap_12", request_line)
    for case in bad_parameters:
        check(f"{case['pcell']} {case['parameters']} is refused", refused, case)
    check("one variant placed twice, in a second layout and spelt differently runs the binary once", one_run)
    check("AvTap at 2 and 3 sites in one layout are written as av_tap_2 and av_tap", tap_widths_apart)
    check("no variant ran the binary twice in the session", no_repeat)

print(f"DONE {count} checks, {len(failures)} failed")
sys.exit(1 if failures else 0)
