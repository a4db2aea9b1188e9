import itertools
import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^*+()'])")


class FunctionError(Exception):
    pass


def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read '{text[position:]}' in function '{text}'")
        found.append(match.group(1))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return found


class Function:
    """A Liberty function: ! or ' for not, & or * or a space for and, | or + for or, ^ for xor."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise FunctionError(f"unexpected '{self.tokens[self.position]}' in function '{text}'")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function '{self.text}' ends early")
        self.position += 1
        return token

    def either(self):
        node = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.negated()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.negated())
        return node

    def negated(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negated())
        node = self.atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        token = self.take()
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parenthesis in function '{self.text}'")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("pin", token)
        raise FunctionError(f"unexpected '{token}' in function '{self.text}'")

    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def value(self, state):
        def walk(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "pin":
                if node[1] not in state:
                    raise FunctionError(f"function '{self.text}' reads {node[1]}, which has no value")
                return state[node[1]]
            if kind == "not":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

        return walk(self.tree)


def states(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def condition(state):
    return "&".join(name if bit else f"!{name}" for name, bit in state.items())


def arcs(output, function, inputs):
    """Every input that can switch the output, with each side state that lets it, and the sense."""
    found = []
    for pin in inputs:
        if pin not in function.pins():
            continue
        others = [name for name in inputs if name != pin and name in function.pins()]
        sensitising = []
        for side in states(others):
            low = function.value({**side, pin: 0})
            high = function.value({**side, pin: 1})
            if low != high:
                sensitising.append((side, "positive_unate" if high else "negative_unate"))
        for side, sense in sensitising:
            found.append({
                "output": output,
                "pin": pin,
                "side": side,
                "sense": sense,
                "when": condition(side) if len(sensitising) > 1 else None,
            })
    return found
