# ----------------------------------------------------------------------
# kitlib.py  Kit Liberty header, table indices and LEF sizes
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from . import characterise

TIME_UNIT     = "1ns"
LOAD_UNIT     = (1.0, "pf")
VOLTAGE_UNIT  = "1V"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NOMINALS      = ("nom_voltage", "nom_temperature", "nom_process")
THRESHOLDS    = {
    "input":      "input_threshold_pct",
    "output":     "output_threshold_pct",
    "slew_lower": "slew_lower_threshold_pct",
    "slew_upper": "slew_upper_threshold_pct",
}
DERATE        = "slew_derate_from_library"
CHUNK         = 1 << 16

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

TOKEN = re.compile(r"""
      (?P<space>   (?:\s|\\\r?\n)+ )
    | (?P<comment> /\*.*?\*/ )
    | (?P<string>  "(?:[^"\\]|\\.)*" )
    | (?P<mark>    [(){};:,] )
    | (?P<word>    [^\s(){};:,"\\/]+ | /(?!\*) )
""", re.VERBOSE | re.DOTALL)

CELL_START = re.compile(r"(?<![\w.])cell\s*\(")
LEF_SIZE   = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")


class KitLibraryError(Exception):
    pass


class _Truncated(Exception):
    pass


@dataclass(frozen=True)
class Header:
    name: str
    thresholds: characterise.Thresholds
    voltages: dict
    nom_voltage: float
    nom_temperature: float
    nom_process: float


@dataclass
class _Group:
    name: str
    args: list
    line: int
    simple: list
    complex: list
    groups: list

    def descendants(self):
        for group in self.groups:
            yield group
            yield from group.descendants()


# ----------------------------------------------------------------------
# Liberty tokens and groups
# ----------------------------------------------------------------------

def _tokens(text, path, start, line, complete):
    """Significant tokens as (kind, text, line), quotes removed from strings."""
    position = start
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if not complete:
                raise _Truncated
            opening = text[position:position + 2]
            what = "an unterminated comment" if opening == "/*" else \
                   "an unterminated string" if opening[:1] == '"' else f"a stray {opening[:1]!r}"
            raise KitLibraryError(f"{path}:{line}: {what}")
        kind = match.lastgroup
        token = match.group()
        if kind == "string":
            yield kind, token[1:-1], line
        elif kind in ("mark", "word"):
            yield kind, token, line
        line += token.count("\n")
        position = match.end()
    if not complete:
        raise _Truncated


class _Stream:
    """Tokens with one step of push-back."""

    def __init__(self, tokens):
        self.tokens = tokens
        self.back = []

    def __iter__(self):
        return self

    def __next__(self):
        return self.back.pop() if self.back else next(self.tokens)

    def push(self, token):
        self.back.append(token)


def _parse(tokens, path, stop_at_cell=False):
    """The first top-level group, read until it closes.

    With stop_at_cell the library group is returned at its first cell group,
    open and without cells.
    """
    tokens = _Stream(tokens)
    stack = []
    pending = []
    for kind, token, line in tokens:
        if kind == "word" or kind == "string":
            pending.append((kind, token, line))
            continue
        if token == "}":
            if pending:
                raise KitLibraryError(f"{path}:{pending[0][2]}: statement {pending[0][1]!r} has no ';'")
            if not stack:
                raise KitLibraryError(f"{path}:{line}: '}}' closes no group")
            group = stack.pop()
            if not stack:
                return group
            continue
        if token == ";" and not pending:
            continue
        if not pending or pending[0][0] != "word":
            raise KitLibraryError(f"{path}:{line}: unexpected {token!r}")
        name, first = pending[0][1], pending[0][2]
        if len(pending) > 1:
            raise KitLibraryError(f"{path}:{first}: cannot read {' '.join(item[1] for item in pending)!r}")
        pending = []

        if token == ":":
            value = _simple_value(tokens, path, name, first)
            if not stack:
                raise KitLibraryError(f"{path}:{first}: attribute {name} outside any group")
            stack[-1].simple.append((name, value, first))
            continue
        if token != "(":
            raise KitLibraryError(f"{path}:{first}: unexpected {token!r} after {name}")

        args, after = _arguments(tokens, path, name, first)
        if after == "{":
            if stop_at_cell and name == "cell" and len(stack) == 1:
                return stack[0]
            group = _Group(name, args, first, [], [], [])
            if stack:
                stack[-1].groups.append(group)
            stack.append(group)
        else:
            if not stack:
                raise KitLibraryError(f"{path}:{first}: attribute {name} outside any group")
            stack[-1].complex.append((name, args, first))
            if isinstance(after, tuple):
                tokens.push(after)
    if stack:
        raise KitLibraryError(f"{path}:{stack[-1].line}: group {stack[-1].name} is not closed")
    raise KitLibraryError(f"{path}: no Liberty group")


def _simple_value(tokens, path, name, line):
    parts = []
    for kind, token, _ in tokens:
        if kind == "mark":
            if token == ";":
                return " ".join(parts)
            raise KitLibraryError(f"{path}:{line}: attribute {name} has no ';'")
        parts.append(token)
    raise KitLibraryError(f"{path}:{line}: attribute {name} has no ';'")


def _arguments(tokens, path, name, line):
    """Comma-separated arguments up to ')', and the '{' or ';' after them.

    A complex attribute may end without ';', so the token after ')' comes
    back as the next statement's first token.
    """
    args = []
    current = []
    for kind, token, _ in tokens:
        if kind == "mark" and token == ")":
            if current or args:
                args.append(" ".join(current))
            break
        if kind == "mark" and token == ",":
            args.append(" ".join(current))
            current = []
        elif kind == "mark":
            raise KitLibraryError(f"{path}:{line}: unexpected {token!r} in the arguments of {name}")
        else:
            current.append(token)
    else:
        raise KitLibraryError(f"{path}:{line}: the arguments of {name} are not closed")
    for kind, token, after_line in tokens:
        if kind == "mark" and token in ("{", ";"):
            return args, token
        return args, (kind, token, after_line)
    return args, None


# ----------------------------------------------------------------------
# File access
# ----------------------------------------------------------------------

def _open(path):
    try:
        return Path(path).open(encoding="utf-8", errors="strict")
    except FileNotFoundError:
        raise KitLibraryError(f"{path}: no such file") from None
    except OSError as error:
        raise KitLibraryError(f"{path}: {error.strerror}") from None


def _chunk(handle, path, size=-1):
    try:
        return handle.read(size)
    except UnicodeDecodeError as error:
        raise KitLibraryError(f"{path}: not a text file ({error.reason})") from None


def _read(path):
    with _open(path) as handle:
        return _chunk(handle, path)


def _library_head(path):
    """The library group up to its first cell, read without the cells."""
    with _open(path) as handle:
        text = ""
        searched = 0
        while True:
            chunk = _chunk(handle, path, CHUNK)
            text += chunk
            complete = not chunk

            # A cell found inside a comment only means reading on
            if complete or CELL_START.search(text, max(0, searched - 16)):
                try:
                    library = _parse(_tokens(text, path, 0, 1, complete), path, stop_at_cell=True)
                except _Truncated:
                    searched = len(text)
                    continue
                break
            searched = len(text)
    if library.name != "library":
        raise KitLibraryError(f"{path}:{library.line}: expected a library group, found {library.name}")
    return library


# ----------------------------------------------------------------------
# Header attributes
# ----------------------------------------------------------------------

def _number(text, path, line, name):
    if not re.fullmatch(NUMBER, text.strip()):
        raise KitLibraryError(f"{path}:{line}: {name} {text!r} is not a number")
    return float(text)


def _entries(library, name):
    return [(value, line) for attribute, value, line in library.simple if attribute == name]


def _single_number(library, name, path):
    value = None
    for text, line in _entries(library, name):
        number = _number(text, path, line, name)
        if value is not None and number != value:
            raise KitLibraryError(f"{path}:{line}: {name} {number:g} differs from the earlier {value:g}")
        value = number
    return value


def _single_text(library, name, path):
    value = None
    for text, line in _entries(library, name):
        if value is not None and text != value[0]:
            raise KitLibraryError(f"{path}:{line}: {name} {text!r} differs from the earlier {value[0]!r}")
        value = (text, line)
    return value


def _units(library, path):
    time_unit = _single_text(library, "time_unit", path)
    if time_unit is None:
        raise KitLibraryError(f"{path}: the library header lacks time_unit")
    if time_unit[0] != TIME_UNIT:
        raise KitLibraryError(f"{path}:{time_unit[1]}: time_unit is {time_unit[0]!r}, the grid needs {TIME_UNIT!r}")

    voltage_unit = _single_text(library, "voltage_unit", path)
    if voltage_unit is not None and voltage_unit[0] != VOLTAGE_UNIT:
        raise KitLibraryError(f"{path}:{voltage_unit[1]}: voltage_unit is {voltage_unit[0]!r}, "
                              f"expected {VOLTAGE_UNIT!r}")

    loads = [(args, line) for name, args, line in library.complex if name == "capacitive_load_unit"]
    if not loads:
        raise KitLibraryError(f"{path}: the library header lacks capacitive_load_unit")
    for args, line in loads:
        if len(args) != 2:
            raise KitLibraryError(f"{path}:{line}: capacitive_load_unit needs a scale and a unit")
        unit = (_number(args[0], path, line, "capacitive_load_unit"), args[1].strip().lower())
        if unit != LOAD_UNIT:
            raise KitLibraryError(f"{path}:{line}: capacitive_load_unit is ({args[0]}, {args[1]}), "
                                  f"the grid needs (1, pf)")


def _voltages(library, path):
    voltages = {}
    for name, args, line in library.complex:
        if name != "voltage_map":
            continue
        if len(args) != 2 or not args[0]:
            raise KitLibraryError(f"{path}:{line}: voltage_map needs a name and a voltage")
        supply = args[0].strip()
        volts = _number(args[1], path, line, f"voltage_map {supply}")
        if voltages.get(supply, volts) != volts:
            raise KitLibraryError(f"{path}:{line}: voltage_map {supply} {volts:g} differs from the earlier "
                                  f"{voltages[supply]:g}")
        voltages[supply] = volts
    if not voltages:
        raise KitLibraryError(f"{path}: the library header has no voltage_map")
    return voltages


def _thresholds(library, path):
    required = [f"{stem}_{edge}" for stem in THRESHOLDS.values() for edge in ("rise", "fall")] + [DERATE]
    values = {name: _single_number(library, name, path) for name in required}
    missing = [name for name in required if values[name] is None]
    if missing:
        raise KitLibraryError(f"{path}: the library header lacks {', '.join(missing)}")

    shares = {}
    for field, stem in THRESHOLDS.items():
        rise, fall = values[f"{stem}_rise"], values[f"{stem}_fall"]
        if rise != fall:
            line = _entries(library, f"{stem}_fall")[0][1]
            raise KitLibraryError(f"{path}:{line}: {stem}_rise {rise:g} and {stem}_fall {fall:g} differ, "
                                  f"and the characteriser takes one value per threshold")
        shares[field] = rise / 100
    try:
        return characterise.Thresholds(slew_derate=values[DERATE], **shares)
    except characterise.CharacterisationError as error:
        raise KitLibraryError(f"{path}: {error}") from None


def header(path):
    """Name, trip points, supplies and nominal conditions of a Liberty file."""
    library = _library_head(path)
    if len(library.args) != 1 or not library.args[0]:
        raise KitLibraryError(f"{path}:{library.line}: the library group needs one name")

    _units(library, path)
    thresholds = _thresholds(library, path)
    voltages = _voltages(library, path)
    nominal = {name: _single_number(library, name, path) for name in NOMINALS}
    missing = [name for name, value in nominal.items() if value is None]
    if missing:
        raise KitLibraryError(f"{path}: the library header lacks {', '.join(missing)}")
    return Header(library.args[0], thresholds, voltages, **nominal)


# ----------------------------------------------------------------------
# Timing table indices
# ----------------------------------------------------------------------

def _commented(text, position):
    return text.rfind("/*", 0, position) > text.rfind("*/", 0, position)


def _cell_group(path, cell):
    text = _read(path)
    pattern = re.compile(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{')
    starts = [match.start() for match in pattern.finditer(text)
              if not _commented(text, match.start())
              and (match.start() == 0 or not re.match(r"[\w.]", text[match.start() - 1]))]
    if not starts:
        raise KitLibraryError(f"{path}: no cell {cell}")
    lines = [text.count("\n", 0, start) + 1 for start in starts]
    if len(starts) > 1:
        raise KitLibraryError(f"{path}:{lines[1]}: cell {cell} is defined again (first at line {lines[0]})")
    return _parse(_tokens(text, path, starts[0], lines[0], True), path)


def _index(table, name, path, cell):
    entries = [(args, line) for attribute, args, line in table.complex if attribute == name]
    if not entries:
        raise KitLibraryError(f"{path}:{table.line}: {table.name} of cell {cell} has no {name} of its own")
    if len(entries) > 1:
        raise KitLibraryError(f"{path}:{entries[1][1]}: {table.name} of cell {cell} repeats {name}")
    args, line = entries[0]
    items = [item.strip() for arg in args for item in arg.split(",")]
    values = tuple(_number(item, path, line, name) for item in items)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitLibraryError(f"{path}:{line}: {name} of cell {cell} does not rise")
    return values


def indices(path, cell):
    """Distinct (index_1, index_2) grids of the cell's delay and slew tables, sorted."""
    group = _cell_group(path, cell)
    grids = set()
    for timing in group.descendants():
        if timing.name != "timing":
            continue
        for table in timing.groups:
            if table.name in TIMING_TABLES:
                grids.add((_index(table, "index_1", path, cell), _index(table, "index_2", path, cell)))
    if not grids:
        raise KitLibraryError(f"{path}:{group.line}: cell {cell} has no timing table")
    return sorted(grids)


# ----------------------------------------------------------------------
# LEF cell sizes
# ----------------------------------------------------------------------

def lef_area(path, macro):
    """Width times height of a LEF macro's SIZE, in um^2."""
    lines = _read(path).splitlines()
    start = None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if words[:2] == ["MACRO", macro]:
            if start is not None:
                raise KitLibraryError(f"{path}:{number}: MACRO {macro} is defined again (first at line {start})")
            start = number
    if start is None:
        raise KitLibraryError(f"{path}: no MACRO {macro}")

    size = None
    for number, line in enumerate(lines[start:], start + 1):
        statement = line.split("#", 1)[0].strip()
        words = statement.split()
        if words[:2] == ["END", macro]:
            break
        if words[:1] == ["MACRO"]:
            raise KitLibraryError(f"{path}:{start}: MACRO {macro} has no END {macro} before line {number}")
        if words[:1] != ["SIZE"]:
            continue
        match = LEF_SIZE.fullmatch(statement)
        if match is None:
            raise KitLibraryError(f"{path}:{number}: cannot read {statement!r} as SIZE width BY height ;")
        if size is not None:
            raise KitLibraryError(f"{path}:{number}: MACRO {macro} repeats SIZE")
        width, height = float(match.group(1)), float(match.group(2))
        if width <= 0 or height <= 0:
            raise KitLibraryError(f"{path}:{number}: SIZE {width:g} BY {height:g} of MACRO {macro} is empty")
        size = width * height
    else:
        raise KitLibraryError(f"{path}:{start}: MACRO {macro} has no END {macro}")
    if size is None:
        raise KitLibraryError(f"{path}:{start}: MACRO {macro} has no SIZE")
    return size
