#!/usr/bin/env python3
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from text_input import InputError, read_text

TOKEN = re.compile(
    r"""(?P<space>\s+)
      | (?P<comment>//[^\n]*|/\*.*?\*/)
      | (?P<attribute>\(\*.*?\*\))
      | (?P<directive>`[^\n]*)
      | (?P<escaped>\\\S+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<symbol>[()\[\]{};:,.=#~&|^!?+\-*/<>@])""",
    re.VERBOSE | re.DOTALL,
)
SKIPPED = {"space", "comment", "attribute", "directive"}
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1", "wand", "wor", "parameter", "localparam"}
# connections, declarations and assignments of a mapped netlist hold nets, bits and constants, never
# logic, so anything else is read as a garbled line rather than skipped
PLAIN = {"name", "escaped", "number"}
PLAIN_SYMBOLS = {"[", "]", ":", "{", "}", ","}


class CountError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line

    def identifier(self):
        return self.kind in ("name", "escaped")

    def name(self):
        return self.text[1:] if self.kind == "escaped" else self.text


def tokenize(text, lines):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CountError(f"line {line} cannot be parsed: '{lines[line - 1].strip()}'")
        if match.lastgroup not in SKIPPED:
            tokens.append(Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, lines):
        self.tokens, self.lines, self.index = tokens, lines, 0

    def last(self):
        return self.tokens[-1].line if self.tokens else 1

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise CountError(f"line {self.last()}: the netlist ends inside a statement")
        self.index += 1
        return token

    def fail(self, token):
        raise CountError(f"line {token.line} cannot be parsed: '{self.lines[token.line - 1].strip()}'")

    def expect(self, text):
        token = self.take()
        if token.text != text:
            self.fail(token)
        return token

    def header(self):
        while True:
            token = self.take()
            if token.text == ";":
                return
            if token.kind not in PLAIN and token.text not in PLAIN_SYMBOLS | {"(", ")", "#", "="}:
                self.fail(token)

    def declaration(self):
        self.take()
        while True:
            token = self.take()
            if token.text == ";":
                return
            if token.kind not in PLAIN and token.text not in PLAIN_SYMBOLS | {"="}:
                self.fail(token)

    def modules(self):
        found = []
        while self.peek() is not None:
            token = self.take()
            if token.text != "module":
                raise CountError(f"line {token.line} is outside every module: '{self.lines[token.line - 1].strip()}'")
            name = self.take()
            if not name.identifier():
                self.fail(name)
            self.header()
            found.append((name.name(), self.body(name)))
        return found

    def body(self, module):
        cells = Counter()
        while True:
            token = self.peek()
            if token is None:
                raise CountError(f"module {module.name()} on line {module.line} has no endmodule")
            if token.text == "endmodule":
                self.take()
                return cells
            if token.text in DECLARATIONS or token.text == "assign":
                self.declaration()
            elif token.identifier() and token.text != "module":
                self.instances(cells)
            else:
                self.fail(token)

    def instances(self, cells):
        cell = self.take()
        if self.peek() is not None and self.peek().text == "#":
            self.take()
            self.balanced()
        while True:
            name = self.take()
            if not name.identifier():
                self.fail(name)
            if self.peek() is not None and self.peek().text == "[":
                while self.take().text != "]":
                    pass
            self.connections()
            cells[cell.name()] += 1
            separator = self.take()
            if separator.text == ";":
                return
            if separator.text != ",":
                self.fail(separator)

    def balanced(self):
        opening = self.expect("(")
        depth = 1
        while depth:
            token = self.take()
            if token.text == ";":
                self.fail(opening)
            depth += {"(": 1, ")": -1}.get(token.text, 0)

    def connections(self):
        self.expect("(")
        if self.peek() is not None and self.peek().text == ")":
            self.take()
            return
        named = self.peek() is not None and self.peek().text == "."
        while True:
            if named:
                self.expect(".")
                pin = self.take()
                if not pin.identifier():
                    self.fail(pin)
                self.expect("(")
                self.expression(")")
                self.expect(")")
            else:
                self.expression(",)")
            separator = self.take()
            if separator.text == ")":
                return
            if separator.text != ",":
                self.fail(separator)

    def expression(self, ends):
        braces = 0
        while True:
            token = self.peek()
            if token is None:
                raise CountError(f"line {self.last()}: the netlist ends inside a connection")
            if braces == 0 and token.kind == "symbol" and token.text in ends:
                return
            if token.kind not in PLAIN and token.text not in PLAIN_SYMBOLS:
                self.fail(token)
            braces += {"{": 1, "}": -1}.get(token.text, 0)
            self.take()


def count(path):
    if not path.is_file():
        raise CountError(f"netlist {path} not found")
    try:
        text = read_text(path, "netlist")
    except InputError as error:
        raise CountError(str(error)) from None
    lines = text.split("\n")
    try:
        modules = Parser(tokenize(text, lines), lines).modules()
    except CountError as error:
        message = str(error)
        raise CountError(f"{path} {message}" if message.startswith("line ") else f"{path}: {message}") from None
    if not modules:
        raise CountError(f"{path} holds no module")
    if len(modules) > 1:
        names = ", ".join(name for name, _ in modules)
        raise CountError(f"{path} holds {len(modules)} modules ({names}), and only a flat netlist is counted")
    return modules[0]


def plural(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def tie(cell):
    return any(part in cell for part in ("tiehi", "tielo", "av_tie"))


def buffer(cell):
    return cell.startswith("sg13g2_buf_")


def parse_args():
    parser = argparse.ArgumentParser(description="Count the cells of a flat gate-level Verilog netlist by type.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--require", action="append", default=[], metavar="CELL", help="fail unless CELL has an instance")
    return parser.parse_args()


def main():
    args = parse_args()
    try:
        module, cells = count(args.netlist)
    except CountError as error:
        print(f"cell count: {error}")
        print("COUNT FAIL")
        return 1
    width = max((len(cell) for cell in cells), default=0)
    for cell, number in sorted(cells.items()):
        print(f"{cell:<{width}} {number}")
    ties = sum(number for cell, number in cells.items() if tie(cell))
    buffers = sum(number for cell, number in cells.items() if buffer(cell))
    total = sum(cells.values())
    aside = f"{plural(ties, 'tie')}, {plural(buffers, 'buffer')}"
    print(f"{module}: {total} cells, {total - ties - buffers} with ties and buffers aside ({aside})")
    missing = [cell for cell in args.require if cells[cell] == 0]
    for cell in missing:
        print(f"cell count: {cell} has no instance in {module}")
    print("COUNT FAIL" if missing else "COUNT PASS")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
