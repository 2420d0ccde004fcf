import itertools
import re
from dataclasses import dataclass

from swarf.project import SwarfError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+]))")
# Liberty also writes AND as * and OR as +, as the kit does in its when strings
SPELLINGS = {"*": "&", "+": "|"}


class LogicError(SwarfError):
    pass


@dataclass
class Function:
    """A Liberty function of a cell's inputs, with NOT (!), AND (& or *), XOR (^) and OR (| or +) in that order of binding."""
    text: str
    tree: tuple

    @property
    def inputs(self):
        found = []

        def visit(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            else:
                for child in node[1:]:
                    visit(child)
        visit(self.tree)
        return found

    def value(self, levels):
        def evaluate(node):
            kind = node[0]
            if kind == "pin":
                return levels[node[1]]
            if kind == "not":
                return 1 - evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
        return evaluate(self.tree)

    def verilog(self):
        operators = {"and": "&", "or": "|", "xor": "^"}

        def written(node):
            kind = node[0]
            if kind == "pin":
                return node[1]
            if kind == "not":
                return f"~{written(node[1])}"
            return f"({written(node[1])} {operators[kind]} {written(node[2])})"
        text = written(self.tree)
        return text[1:-1] if text.startswith("(") and text.endswith(")") and self.tree[0] != "not" else text


def parse(text, where):
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        found = TOKEN.match(text, position)
        if found is None:
            raise LogicError(f"{where}: '{text}' is not a function: '{text[position:].strip()}' cannot be read")
        tokens.append(found[1] or SPELLINGS.get(found[2], found[2]))
        position = found.end()
    if not tokens:
        raise LogicError(f"{where}: the function is empty")
    tokens.append(None)
    at = 0

    def take(expected=None):
        nonlocal at
        token = tokens[at]
        if expected is not None and token != expected:
            shown = "the end" if token is None else f"'{token}'"
            raise LogicError(f"{where}: '{text}' is not a function: {shown} where '{expected}' belongs")
        at += 1
        return token

    def binary(operator, kind, lower):
        def rule():
            node = lower()
            while tokens[at] == operator:
                take()
                node = (kind, node, lower())
            return node
        return rule

    def unary():
        token = tokens[at]
        if token == "!":
            take()
            return ("not", unary())
        if token == "(":
            take()
            node = either()
            take(")")
            return node
        if token is None or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            shown = "the end" if token is None else f"'{token}'"
            raise LogicError(f"{where}: '{text}' is not a function: {shown} where a pin belongs")
        take()
        return ("pin", token)

    both = binary("&", "and", unary)
    exclusive = binary("^", "xor", both)
    either = binary("|", "or", exclusive)
    tree = either()
    if tokens[at] is not None:
        raise LogicError(f"{where}: '{text}' is not a function: '{tokens[at]}' after its end")
    return Function(text, tree)


def states(inputs):
    """Every assignment of the inputs, the first input changing slowest."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def sense(function, pin, inputs):
    """positive_unate, negative_unate or non_unate, from the truth table."""
    rising, falling = False, False
    others = [name for name in inputs if name != pin]
    for side in states(others):
        low = function.value({**side, pin: 0})
        high = function.value({**side, pin: 1})
        rising |= high > low
        falling |= high < low
    if rising and falling:
        return "non_unate"
    if rising:
        return "positive_unate"
    if falling:
        return "negative_unate"
    return None


def side_states(function, pin, inputs):
    """The levels of the other inputs under which the output follows pin."""
    others = [name for name in inputs if name != pin]
    return [side for side in states(others) if function.value({**side, pin: 0}) != function.value({**side, pin: 1})]


def condition(levels):
    """A Liberty when string for one input state."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())
