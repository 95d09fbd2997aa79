# ----------------------------------------------------------------------
# logic.py  Cell functions from the Verilog models
# ----------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass
from pathlib import Path


class LogicError(Exception):
    pass


@dataclass
class Function:
    output: str
    inputs: list
    tree: object

    def value(self, state):
        return _evaluate(self.tree, state)

    @property
    def liberty(self):
        return _liberty(self.tree, top=True)

    def side_states(self, pin):
        """Side-input states under which the output follows the pin."""
        others = [name for name in self.inputs if name != pin]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            if self.value({**state, pin: 0}) != self.value({**state, pin: 1}):
                states.append(state)
        return states

    def sense(self, pin, state):
        rising = self.value({**state, pin: 1})
        return "positive_unate" if rising else "negative_unate"


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        match = re.match(r"\s*([A-Za-z_]\w*|[~!&|()^])", text[position:])
        if not match:
            raise LogicError(f"cannot read {text[position:].strip()!r}")
        tokens.append(match.group(1))
        position += match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return tokens


def _parse(tokens):
    # expression := term ('|' term)* ; term := xor ('&' xor)* ... kept to Verilog precedence
    def expect(token):
        if not tokens or tokens[0] != token:
            raise LogicError(f"expected {token!r}")
        tokens.pop(0)

    def primary():
        if not tokens:
            raise LogicError("expression ends early")
        token = tokens.pop(0)
        if token in ("~", "!"):
            return ("not", primary())
        if token == "(":
            node = disjunction()
            expect(")")
            return node
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise LogicError(f"unexpected {token!r}")

    def binary(operator, lower):
        def parse():
            node = lower()
            while tokens and tokens[0] == operator:
                tokens.pop(0)
                node = (operator, node, lower())
            return node
        return parse

    conjunction = binary("&", primary)
    exclusive = binary("^", conjunction)
    disjunction = binary("|", exclusive)
    node = disjunction()
    if tokens:
        raise LogicError(f"unexpected {tokens[0]!r}")
    return node


def _evaluate(node, state):
    kind = node[0]
    if kind == "pin":
        return int(state[node[1]])
    if kind == "not":
        return 1 - _evaluate(node[1], state)
    left, right = _evaluate(node[1], state), _evaluate(node[2], state)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def _liberty(node, top=False):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "not":
        inner = _liberty(node[1])
        return f"!{inner}"
    text = f"{_liberty(node[1])}{kind}{_liberty(node[2])}"
    return text if top else f"({text})"


def _pins(node, found):
    if node[0] == "pin":
        if node[1] not in found:
            found.append(node[1])
    else:
        for child in node[1:]:
            _pins(child, found)
    return found


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LogicError(f"{path}: no such file") from None
    text = re.sub(r"//[^\n]*", "", text)
    assigns = re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", text)
    if len(assigns) != 1:
        raise LogicError(f"{path}: expected one continuous assignment, found {len(assigns)}")
    output, expression = assigns[0]
    try:
        tree = _parse(_tokens(expression))
    except LogicError as error:
        raise LogicError(f"{path}: {error}") from None
    declared = re.findall(r"\binput\s+(\w+)", text)
    used = _pins(tree, [])
    if sorted(used) != sorted(declared):
        raise LogicError(f"{path}: inputs {declared} differ from those used {used}")
    return Function(output, declared, tree)


def assignment(text):
    """Function from one assignment such as 'Y = !(A & B)'."""
    match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(.*\S)\s*", str(text))
    if not match:
        raise LogicError(f"cannot read {text!r} as OUTPUT = EXPRESSION")
    output, expression = match.groups()
    tree = _parse(_tokens(expression))
    inputs = _pins(tree, [])
    if output in inputs:
        raise LogicError(f"{text!r}: the output {output} is also an input")
    return Function(output, inputs, tree)
