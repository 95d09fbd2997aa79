# ----------------------------------------------------------------------
# kitlib.py  Kit Liberty header, table indices and LEF sizes
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass

from .characterisation import characterise, readback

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

NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COMMENT  = re.compile(r"/\*.*?\*/", re.DOTALL)
LEF_SIZE = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")


class KitLibraryError(Exception):
    pass


@dataclass(frozen=True)
class Header:
    name: str
    thresholds: characterise.Thresholds
    voltages: dict
    nom_voltage: float
    nom_temperature: float
    nom_process: float


# ----------------------------------------------------------------------
# File access
# ----------------------------------------------------------------------

def _read(path):
    try:
        return readback.text_of(path)
    except readback.ReadbackError as error:
        raise KitLibraryError(str(error)) from None


def _blanked(text):
    """The text with every comment replaced by spaces, so positions still match."""
    if text.count("/*") != text.count("*/"):
        raise KitLibraryError("an unterminated comment")
    return COMMENT.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)


def _parse(text, path):
    # The parser also takes a line end as the end of a simple attribute
    for line in text.splitlines():
        if re.match(r"\s*\w+\s*:", line) and not line.rstrip().endswith(";"):
            raise KitLibraryError(f"{path}: attribute {line.split(':')[0].strip()} has no ';'")
    try:
        return readback.parse(text, path)
    except readback.ReadbackError as error:
        raise KitLibraryError(str(error)) from None


def _closing(text, start, path, what):
    """Position just after the brace that closes the group opened at or after start."""
    depth = 0
    for match in re.finditer(r"[{}]", text[start:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return start + match.end()
    raise KitLibraryError(f"{path}: {what} is not closed")


# ----------------------------------------------------------------------
# Header attributes
# ----------------------------------------------------------------------

def _number(value, path, name):
    text = str(value).strip().strip('"')
    if not re.fullmatch(NUMBER, text):
        raise KitLibraryError(f"{path}: {name} {text!r} is not a number")
    return float(text)


def _single(library, name, path, read):
    """One attribute's value, which may repeat only with the same value."""
    value = None
    for entry in readback.values(library, name):
        this = read(entry)
        if value is not None and this != value:
            raise KitLibraryError(f"{path}: {name} {this!r} differs from the earlier {value!r}")
        value = this
    return value


def _units(library, path):
    text = lambda entry: str(entry).strip('"')
    time_unit = _single(library, "time_unit", path, text)
    if time_unit is None:
        raise KitLibraryError(f"{path}: the library header lacks time_unit")
    if time_unit != TIME_UNIT:
        raise KitLibraryError(f"{path}: time_unit is {time_unit!r}, the grid needs {TIME_UNIT!r}")
    voltage_unit = _single(library, "voltage_unit", path, text)
    if voltage_unit is not None and voltage_unit != VOLTAGE_UNIT:
        raise KitLibraryError(f"{path}: voltage_unit is {voltage_unit!r}, expected {VOLTAGE_UNIT!r}")

    loads = readback.values(library, "capacitive_load_unit")
    if not loads:
        raise KitLibraryError(f"{path}: the library header lacks capacitive_load_unit")
    for args in loads:
        if len(args) != 2:
            raise KitLibraryError(f"{path}: capacitive_load_unit needs a scale and a unit")
        unit = (_number(args[0], path, "capacitive_load_unit"), str(args[1]).strip('"').lower())
        if unit != LOAD_UNIT:
            raise KitLibraryError(f"{path}: capacitive_load_unit is ({args[0]}, {unit[1]}), the grid needs (1, pf)")


def _voltages(library, path):
    voltages = {}
    for args in readback.values(library, "voltage_map"):
        if len(args) != 2:
            raise KitLibraryError(f"{path}: voltage_map needs a name and a voltage")
        supply = str(args[0]).strip('"')
        volts = _number(args[1], path, f"voltage_map {supply}")
        if voltages.get(supply, volts) != volts:
            raise KitLibraryError(f"{path}: voltage_map {supply} {volts:g} differs from the earlier "
                                  f"{voltages[supply]:g}")
        voltages[supply] = volts
    if not voltages:
        raise KitLibraryError(f"{path}: the library header has no voltage_map")
    return voltages


def _thresholds(library, path):
    required = [f"{stem}_{edge}" for stem in THRESHOLDS.values() for edge in ("rise", "fall")] + [DERATE]
    values = {name: _single(library, name, path, lambda entry, name=name: _number(entry, path, name))
              for name in required}
    missing = [name for name in required if values[name] is None]
    if missing:
        raise KitLibraryError(f"{path}: the library header lacks {', '.join(missing)}")

    shares = {}
    for field, stem in THRESHOLDS.items():
        rise, fall = values[f"{stem}_rise"], values[f"{stem}_fall"]
        if rise != fall:
            raise KitLibraryError(f"{path}: {stem}_rise {rise:g} and {stem}_fall {fall:g} differ, "
                                  f"and the characteriser takes one value per threshold")
        shares[field] = rise / 100
    try:
        return characterise.Thresholds(slew_derate=values[DERATE], **shares)
    except characterise.CharacterisationError as error:
        raise KitLibraryError(f"{path}: {error}") from None


def header(path):
    """Name, trip points, supplies and nominal conditions of a Liberty file.

    Only the library group up to its first cell is parsed, because a kit
    library holds ten megabytes of cells.
    """
    text = _read(path)
    try:
        blank = _blanked(text)
    except KitLibraryError as error:
        raise KitLibraryError(f"{path}: {error}") from None
    opening = re.match(r"\s*(\w+)\s*\(", blank)
    if opening is None or opening.group(1) != "library":
        found = opening.group(1) if opening else "no group"
        raise KitLibraryError(f"{path}: expected a library group, found {found}")
    first = re.search(r"(?<![\w.])cell\s*\(", blank)
    if first is None:
        end = blank.rfind("}")
        if end < 0:
            raise KitLibraryError(f"{path}: the library group is not closed")
        head = blank[:end] + "}\n"
    else:
        head = blank[:first.start()] + "}\n"
    library = _parse(head, path)
    if len(library.args) != 1:
        raise KitLibraryError(f"{path}: the library group needs one name")

    _units(library, path)
    thresholds = _thresholds(library, path)
    voltages = _voltages(library, path)
    nominal = {name: _single(library, name, path, lambda entry, name=name: _number(entry, path, name))
               for name in NOMINALS}
    missing = [name for name, value in nominal.items() if value is None]
    if missing:
        raise KitLibraryError(f"{path}: the library header lacks {', '.join(missing)}")
    return Header(str(library.args[0]).strip('"'), thresholds, voltages, **nominal)


# ----------------------------------------------------------------------
# Timing table indices
# ----------------------------------------------------------------------

def _cell_group(path, cell):
    text = _read(path)
    try:
        blank = _blanked(text)
    except KitLibraryError as error:
        raise KitLibraryError(f"{path}: {error}") from None
    pattern = re.compile(r'(?<![\w.])cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{')
    starts = [match.start() for match in pattern.finditer(blank)]
    if not starts:
        raise KitLibraryError(f"{path}: no cell {cell}")
    if len(starts) > 1:
        raise KitLibraryError(f"{path}: cell {cell} is defined {len(starts)} times")
    end = _closing(blank, starts[0], path, f"cell {cell}")
    library = _parse(f"library (cell) {{\n{blank[starts[0]:end]}\n}}\n", path)
    return library.get_groups("cell")[0]


def _index(table, name, path, cell):
    entries = readback.values(table, name)
    if not entries:
        raise KitLibraryError(f"{path}: {table.group_name} of cell {cell} has no {name} of its own")
    if len(entries) > 1:
        raise KitLibraryError(f"{path}: {table.group_name} of cell {cell} repeats {name}")
    items = [item.strip() for arg in entries[0] for item in str(arg).strip('"').split(",")]
    values = tuple(_number(item, path, name) for item in items)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitLibraryError(f"{path}: {name} of cell {cell} does not rise")
    return values


def indices(path, cell):
    """Distinct (index_1, index_2) grids of the cell's delay and slew tables, sorted."""
    group = _cell_group(path, cell)
    grids = set()
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for name in TIMING_TABLES:
                for table in timing.get_groups(name):
                    grids.add((_index(table, "index_1", path, cell), _index(table, "index_2", path, cell)))
    if not grids:
        raise KitLibraryError(f"{path}: cell {cell} has no timing table")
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
