# ------------------------------------------------------------------------------
# logic.py    Liberty functions, their arcs and Verilog forms
# ------------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from adroit.characterise import CharacteriseError

TOKENS = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|([!&|^()]))")


class LogicError(CharacteriseError):
    """A function that can't be read or doesn't fit the cell's pins."""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Node:
    operator: str          # pin, const, not, and, or, xor
    operands: tuple = ()
    name:     str = ""


def _tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match:
            raise LogicError(f"function {text!r}: can't read from {text[position:]!r}")
        found.append(match.group(match.lastindex))
        position = match.end()
    if not found:
        raise LogicError("an empty function")
    return found


def parse(text):
    """!A, A&B, A|B, A^B and brackets; ! binds tightest, then ^, & and |, as in Liberty."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(operator, symbol, lower):
        def rule():
            operands = [lower()]
            while peek() == symbol:
                take()
                operands.append(lower())
            return operands[0] if len(operands) == 1 else Node(operator, tuple(operands))
        return rule

    def unary():
        token = peek()
        if token is None:
            raise LogicError(f"function {text!r} ends early")
        take()
        if token == "!":
            return Node("not", (unary(),))
        if token == "(":
            inner = either()
            if take_if(")"):
                return inner
            raise LogicError(f"function {text!r}: unclosed bracket")
        if token in "01":
            return Node("const", name=token)
        if token in "&|^)":
            raise LogicError(f"function {text!r}: {token} where a pin was expected")
        return Node("pin", name=token)

    def take_if(symbol):
        if peek() == symbol:
            take()
            return True
        return False

    differ = binary("xor", "^", unary)
    both = binary("and", "&", differ)
    either = binary("or", "|", both)
    tree = either()
    if position != len(tokens):
        raise LogicError(f"function {text!r}: unexpected {tokens[position]!r}")
    return tree


# ------------------------------------------------------------------------------
# Evaluation and forms
# ------------------------------------------------------------------------------

def pins(node):
    if node.operator == "pin":
        return {node.name}
    return set().union(*(pins(operand) for operand in node.operands)) if node.operands else set()


def evaluate(node, levels):
    if node.operator == "pin":
        if node.name not in levels:
            raise LogicError(f"no level given for {node.name}")
        return int(bool(levels[node.name]))
    if node.operator == "const":
        return int(node.name)
    values = [evaluate(operand, levels) for operand in node.operands]
    if node.operator == "not":
        return 1 - values[0]
    if node.operator == "and":
        return int(all(values))
    if node.operator == "or":
        return int(any(values))
    return sum(values) % 2


def verilog(node):
    if node.operator in ("pin", "const"):
        return node.name if node.operator == "pin" else f"1'b{node.name}"
    if node.operator == "not":
        return "~" + verilog(node.operands[0])
    symbol = {"and": " & ", "or": " | ", "xor": " ^ "}[node.operator]
    return "(" + symbol.join(verilog(operand) for operand in node.operands) + ")"


def liberty(node):
    if node.operator in ("pin", "const"):
        return node.name
    if node.operator == "not":
        return "!" + liberty(node.operands[0])
    symbol = {"and": "&", "or": "|", "xor": "^"}[node.operator]
    return "(" + symbol.join(liberty(operand) for operand in node.operands) + ")"


def states(names):
    """Every assignment of levels to the names, from all zeros upwards."""
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items()) or "1"


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str
    output:  str
    sense:   str
    sides:   tuple         # (side state, output edge when related rises) pairs


def arcs(functions, inputs):
    """Each input that can move each output, with the side states that let it."""
    found = []
    for output, function in functions.items():
        stray = pins(function) - set(inputs)
        if stray:
            raise LogicError(f"function of {output} names {', '.join(sorted(stray))}, which is no input")
        for related in inputs:
            others = [name for name in inputs if name != related]
            sides = []
            for side in states(others):
                low = evaluate(function, {**side, related: 0})
                high = evaluate(function, {**side, related: 1})
                if low != high:
                    sides.append((tuple(side.items()), "rise" if high else "fall"))
            if not sides:
                continue
            edges = {edge for _, edge in sides}
            sense = ("non_unate" if len(edges) == 2 else
                     "positive_unate" if edges == {"rise"} else "negative_unate")
            found.append(Arc(related, output, sense, tuple(sides)))
    return found
