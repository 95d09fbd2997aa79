# ----------------------------------------------------------------------
# readback.py  Required Liberty groups and attributes, read back
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from .characterise import Arc, CellModel
from .liberty import LibertyError, Table

SUPPLIES = ("VDDL", "VDDH", "VSS")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES  = ("rise_power", "fall_power")


class ReadbackError(Exception):
    pass


def attribute_value(group, name):
    """An attribute's value as plain text, or None when it is absent."""
    for attribute in group.attributes:
        if attribute.name == name:
            value = attribute.value
            return str(getattr(value, "value", value)).strip('"')
    return None


def values(group, name):
    """Every value of an attribute that may repeat, such as voltage_map."""
    return [attribute.value for attribute in group.attributes if attribute.name == name]


def index(library, table, name):
    """A table's index_1 or index_2 as numbers: its own, or else its template's."""
    group = table
    if not values(table, name):
        template = str(table.args[0]).strip('"') if table.args else ""
        found = [entry for kind in ("lu_table_template", "power_lut_template") for entry in library.get_groups(kind)
                 if entry.args and str(entry.args[0]).strip('"') == template]
        if len(found) != 1:
            raise ReadbackError(f"table {table.group_name} has no {name} and no single template {template!r}")
        group = found[0]
    if len(values(group, name)) != 1:
        raise ReadbackError(f"{group.group_name} {str(group.args[0]) if group.args else ''} has no single {name}")
    try:
        return [float(value) for value in group.get_array(name).ravel()]
    except (TypeError, ValueError):
        raise ReadbackError(f"{group.group_name} {name} is not a list of numbers") from None


def _require(problems, where, group, name, expected=None):
    value = attribute_value(group, name)
    if value is None:
        problems.append(f"{where}: {name} is missing")
    elif expected is not None and value != expected:
        problems.append(f"{where}: {name} is {value}, expected {expected}")
    return value


def parse(text, name="library"):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise ReadbackError(f"{name}: the Liberty parser refused it: {str(error).splitlines()[0]}") from None


def text_of(path):
    """A file's text; a missing, binary or unreadable file fails."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReadbackError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise ReadbackError(f"{path}: not a text file ({error})") from None
    except OSError as error:
        raise ReadbackError(f"{path}: {error.strerror}") from None


def read(path):
    """A Liberty file, parsed."""
    return parse(text_of(path), path)


def problems_of(text, name="library"):
    """Every missing or wrong group and attribute of one written library."""
    return _problems(parse(text, name), name)


# ----------------------------------------------------------------------
# Timing tables
# ----------------------------------------------------------------------

@dataclass
class TimingArc:
    pin: str
    sense: str
    tables: dict


@dataclass
class CellTiming:
    name: str
    level_shifter: bool
    arcs: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    edge_capacitance: dict = field(default_factory=dict)


def _table_array(library, group, kind, where):
    """The one table of a kind in a group: its indices and a finite array of values."""
    groups = group.get_groups(kind)
    if len(groups) != 1:
        raise ReadbackError(f"{where} has no single {kind}")
    rows = index(library, groups[0], "index_1")
    columns = index(library, groups[0], "index_2")
    try:
        values = numpy.array(groups[0].get_array("values"), dtype=float)
    except (TypeError, ValueError):
        raise ReadbackError(f"{where} {kind} values are not numbers") from None
    if values.shape != (len(rows), len(columns)) or not numpy.all(numpy.isfinite(values)):
        raise ReadbackError(f"{where} {kind} is not a finite {len(rows)} x {len(columns)} table")
    return rows, columns, values


def timing_tables(path):
    """Library name and every cell's delay and transition tables, by related pin."""
    path = Path(path)
    library = read(path)
    cells = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if name in cells:
            raise ReadbackError(f"{path}: cell {name} appears twice")
        timing = CellTiming(name, attribute_value(cell, "is_level_shifter") == "true",
                            leakage=_leakage(cell, f"{path}: {name}"))
        for pin in cell.get_groups("pin"):
            capacitance = attribute_value(pin, "capacitance")
            if attribute_value(pin, "direction") == "input" and capacitance is not None:
                try:
                    timing.capacitance[str(pin.args[0])] = float(capacitance)
                except ValueError:
                    raise ReadbackError(f"{path}: {name}/{pin.args[0]} capacitance {capacitance!r} is not a "
                                        f"number") from None

                # Static timing loads a driver with the rise or fall value of each edge, else the mean
                edges = {}
                for edge in ("rise", "fall"):
                    text = attribute_value(pin, f"{edge}_capacitance")
                    try:
                        edges[edge] = float(capacitance if text is None else text)
                    except ValueError:
                        raise ReadbackError(f"{path}: {name}/{pin.args[0]} {edge}_capacitance {text!r} is not a "
                                            f"number") from None
                timing.edge_capacitance[str(pin.args[0])] = edges
            for group in pin.get_groups("timing"):
                related = attribute_value(group, "related_pin")
                sense = attribute_value(group, "timing_sense")
                where = f"{path}: {name} arc {related}"
                if related is None or sense not in ("positive_unate", "negative_unate", "non_unate"):
                    raise ReadbackError(f"{where} has no related_pin or timing_sense")
                if related in timing.arcs:
                    raise ReadbackError(f"{where} appears twice")
                tables = {}
                for kind in TIMING_TABLES:
                    rows, columns, values = _table_array(library, group, kind, where)
                    try:
                        tables[kind] = Table(rows, columns, values)
                    except LibertyError as error:
                        raise ReadbackError(f"{where} {kind}: {error}") from None
                timing.arcs[related] = TimingArc(related, sense, tables)
        cells[name] = timing
    if not cells:
        raise ReadbackError(f"{path}: holds no cells")
    return str(library.args[0]).strip('"'), cells


# ----------------------------------------------------------------------
# Cell models
# ----------------------------------------------------------------------

def _table_values(library, group, kind, where, slews, loads):
    """One table of a group as an array on the given grid."""
    rows, columns, values = _table_array(library, group, kind, where)
    if rows != slews or columns != loads:
        raise ReadbackError(f"{where} {kind} is not on the cell's grid {slews} x {loads}")
    return values


def _number_of(group, name, where):
    text = attribute_value(group, name)
    if text is None:
        raise ReadbackError(f"{where}: {name} is missing")
    try:
        value = float(text)
    except ValueError:
        raise ReadbackError(f"{where}: {name} {text!r} is not a number") from None
    if not numpy.isfinite(value):
        raise ReadbackError(f"{where}: {name} is not finite")
    return value


def _leakage(cell, where):
    """Leakage power of every state, by its when."""
    leakage = {}
    for group in cell.get_groups("leakage_power"):
        state = attribute_value(group, "when")
        if state is None or state in leakage:
            raise ReadbackError(f"{where}: a leakage_power has no when, or repeats {state}")
        leakage[state] = _number_of(group, "value", f"{where} leakage {state}")
    return leakage


def _cell_model(library, cell, where):
    name = str(cell.args[0]).strip('"')
    supplies = [str(group.args[0]) for group in cell.get_groups("pg_pin")]
    grounds = [supply for group, supply in zip(cell.get_groups("pg_pin"), supplies)
               if attribute_value(group, "pg_type") == "primary_ground"]
    if len(grounds) != 1:
        raise ReadbackError(f"{where}: no single primary_ground pg_pin")
    leakage = _leakage(cell, where)

    inputs, outputs = [], []
    for pin in cell.get_groups("pin"):
        direction = attribute_value(pin, "direction")
        if direction not in ("input", "output"):
            raise ReadbackError(f"{where}/{pin.args[0]}: direction {direction} is neither input nor output")
        (inputs if direction == "input" else outputs).append(pin)
    if not inputs or len(outputs) != 1:
        raise ReadbackError(f"{where}: needs inputs and one output pin")
    output = outputs[0]
    input_supplies = {attribute_value(pin, "related_power_pin") for pin in inputs}
    if len(input_supplies) != 1 or None in input_supplies:
        raise ReadbackError(f"{where}: inputs have no single related_power_pin")
    function = attribute_value(output, "function")
    output_supply = attribute_value(output, "related_power_pin")
    if function is None or output_supply is None:
        raise ReadbackError(f"{where}: output {output.args[0]} lacks its function or related_power_pin")

    # Grid of the first delay table; every other table must be on it
    timings = output.get_groups("timing")
    if not timings:
        raise ReadbackError(f"{where}: output {output.args[0]} has no timing group")
    first = timings[0].get_groups("cell_rise")
    if len(first) != 1:
        raise ReadbackError(f"{where}: the first arc has no single cell_rise")
    slews = index(library, first[0], "index_1")
    loads = index(library, first[0], "index_2")

    pins = [str(pin.args[0]) for pin in inputs]
    model = CellModel(name, function, str(output.args[0]), pins, input_supplies.pop(), output_supply, supplies,
                      grounds[0], slews, loads, leakage=leakage)
    for pin in inputs:
        pin_where = f"{where}/{pin.args[0]}"
        model.capacitance[str(pin.args[0])] = (_number_of(pin, "rise_capacitance", pin_where),
                                               _number_of(pin, "fall_capacitance", pin_where))
    for group in timings:
        related = attribute_value(group, "related_pin")
        sense = attribute_value(group, "timing_sense")
        arc_where = f"{where} arc {related}"
        if related not in pins or related in model.arcs or sense not in ("positive_unate", "negative_unate",
                                                                          "non_unate"):
            raise ReadbackError(f"{arc_where}: no input of its own, or no timing_sense")
        tables = {kind: _table_values(library, group, kind, arc_where, slews, loads) for kind in TIMING_TABLES}
        model.arcs[related] = Arc(related, sense, {}, tables)
    for group in output.get_groups("internal_power"):
        related = attribute_value(group, "related_pin")
        arc_where = f"{where} internal_power {related}"
        if related not in model.arcs or "rise_power" in model.arcs[related].tables:
            raise ReadbackError(f"{arc_where}: no arc of its own")
        for kind in POWER_TABLES:
            model.arcs[related].tables[kind] = _table_values(library, group, kind, arc_where, slews, loads)
    missing = [pin for pin in pins if pin not in model.arcs or "rise_power" not in model.arcs[pin].tables]
    if missing:
        raise ReadbackError(f"{where}: input {missing[0]} has no arc or no internal_power")
    return model


def cell_models(path):
    """Every cell of a written own-cell library, as the writer takes it."""
    return cell_models_of(text_of(path), Path(path))


def cell_models_of(text, name="library"):
    library = parse(text, name)
    models = {}
    for cell in library.get_groups("cell"):
        model = _cell_model(library, cell, f"{name}: {cell.args[0]}")
        if model.name in models:
            raise ReadbackError(f"{name}: cell {model.name} appears twice")
        models[model.name] = model
    if not models:
        raise ReadbackError(f"{name}: holds no cells")
    return models


def _problems(library, name):
    problems = []

    # Library header
    maps = {str(entry[0]) for entry in values(library, "voltage_map")}
    for supply in SUPPLIES:
        if supply not in maps:
            problems.append(f"{name}: voltage_map for {supply} is missing")
    cells = library.get_groups("cell")
    if not cells:
        problems.append(f"{name}: no cell")

    # Input edge: a waveform per direction, each rising in time and share
    waveforms = {}
    for group in library.get_groups("normalized_driver_waveform"):
        label = attribute_value(group, "driver_waveform_name")
        if label is None:
            problems.append(f"{name}: a normalized_driver_waveform has no driver_waveform_name")
            continue
        try:
            shares = index(library, group, "index_2")
            rows = numpy.array(group.get_array("values"), dtype=float)
        except (ReadbackError, TypeError, ValueError) as error:
            problems.append(f"{name}: waveform {label} is unreadable ({error})")
            continue
        if (shares[0], shares[-1]) != (0, 1) or numpy.any(numpy.diff(shares) <= 0) or \
                rows.ndim != 2 or rows.shape[1] != len(shares) or numpy.any(numpy.diff(rows, axis=1) <= 0):
            problems.append(f"{name}: waveform {label} does not rise from share 0 to 1 in every row")
        waveforms[label] = group

    for cell in cells:
        where = f"{name}/{cell.args[0]}"
        supplies = {}
        for pg_pin in cell.get_groups("pg_pin"):
            _require(problems, f"{where}/{pg_pin.args[0]}", pg_pin, "voltage_name")
            _require(problems, f"{where}/{pg_pin.args[0]}", pg_pin, "pg_type")
            supplies[str(pg_pin.args[0])] = pg_pin
        if "VSS" not in supplies or not {"VDDL", "VDDH"} & set(supplies):
            problems.append(f"{where}: pg_pin groups {sorted(supplies)} lack a power or a ground")
        pins = cell.get_groups("pin")
        if not pins:
            problems.append(f"{where}: no pin")
        for pin in pins:
            pin_where = f"{where}/{pin.args[0]}"
            for attribute in ("direction", "related_power_pin", "related_ground_pin", "power_down_function",
                              "max_transition"):
                value = _require(problems, pin_where, pin, attribute)
                if attribute.startswith("related") and value is not None and value not in supplies:
                    problems.append(f"{pin_where}: {attribute} {value} names no pg_pin")
            if attribute_value(pin, "direction") == "input":
                for attribute in ("driver_waveform_rise", "driver_waveform_fall"):
                    value = _require(problems, pin_where, pin, attribute)
                    if value is not None and value not in waveforms:
                        problems.append(f"{pin_where}: {attribute} {value} names no normalized_driver_waveform")
            if attribute_value(pin, "direction") == "output":
                _require(problems, pin_where, pin, "max_capacitance")
            for power in pin.get_groups("internal_power"):
                value = _require(problems, f"{pin_where}/internal_power", power, "related_pg_pin")
                if value is not None and value not in supplies:
                    problems.append(f"{pin_where}/internal_power: related_pg_pin {value} names no pg_pin")

        # Level shifters
        if "VDDH" in supplies and "VDDL" in supplies:
            _require(problems, where, cell, "is_level_shifter", "true")
            _require(problems, where, cell, "level_shifter_type", "LH")
            _require(problems, where, cell, "dont_use", "true")
            for attribute in ("input_voltage_range", "output_voltage_range"):
                if not values(cell, attribute):
                    problems.append(f"{where}: {attribute} is missing")
            _require(problems, f"{where}/VDDH", supplies["VDDH"], "std_cell_main_rail", "true")
            for pin in pins:
                if attribute_value(pin, "direction") == "input":
                    _require(problems, f"{where}/{pin.args[0]}", pin, "input_signal_level", "VDDL")
                    _require(problems, f"{where}/{pin.args[0]}", pin, "level_shifter_data_pin", "true")
                    _require(problems, f"{where}/{pin.args[0]}", pin, "related_power_pin", "VDDL")
                else:
                    _require(problems, f"{where}/{pin.args[0]}", pin, "related_power_pin", "VDDH")
    return problems


def check(path):
    path = Path(path)
    problems = _problems(read(path), path.name)
    if problems:
        raise ReadbackError("; ".join(problems[:5]) + (f" and {len(problems) - 5} more" if len(problems) > 5 else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sidrift.characterisation.readback")
    parser.add_argument("libraries", nargs="+")
    arguments = parser.parse_args(argv)
    failed = 0
    for path in arguments.libraries:
        try:
            check(path)
        except ReadbackError as error:
            print(f"readback: FAIL {error}")
            failed += 1
        else:
            print(f"readback: {Path(path).name} holds every required group and attribute")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
