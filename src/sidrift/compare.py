# ----------------------------------------------------------------------
# compare.py  Largest change between two builds' tables
# ----------------------------------------------------------------------

import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import fit
from .characterisation import characterise, readback

# A change of a delay or slew passes within 0.1 ps or 0.1 %, whichever is
# larger; every energy, capacitance and leakage within 0.1 %
TIME_NS = 1e-4
SHARE   = 1e-3

TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Change:
    kind: str
    place: str
    before: float
    after: float

    @property
    def allowed(self):
        share = SHARE * abs(self.before)
        return max(TIME_NS, share) if self.kind in TIME_KINDS else share

    @property
    def share(self):
        """Change over the allowed change; a change of a zero value with nothing allowed is infinite."""
        change = abs(self.after - self.before)
        if change == 0:
            return 0.0
        return change / self.allowed if self.allowed > 0 else math.inf


def largest(changes):
    """Largest change of each kind, the first one where two are equal."""
    kinds = dict.fromkeys(change.kind for change in changes)
    return {kind: fit.largest([change for change in changes if change.kind == kind], lambda change: change.share,
                              kind) for kind in kinds}


# ----------------------------------------------------------------------
# Liberty files
# ----------------------------------------------------------------------

def liberty_changes(before_path, after_path):
    try:
        before, after = readback.cell_models(before_path), readback.cell_models(after_path)
    except readback.ReadbackError as error:
        raise CompareError(str(error)) from None
    if set(before) != set(after):
        raise CompareError(f"{after_path}: cells {sorted(after)} differ from {sorted(before)} of {before_path}")
    changes = []
    for name, old in before.items():
        new = after[name]
        if old.slews != new.slews or old.loads != new.loads or set(old.arcs) != set(new.arcs):
            raise CompareError(f"{after_path}: {name} has another grid or other arcs than in {before_path}")
        for pin, arc in old.arcs.items():
            for kind, values in arc.tables.items():
                for (i, j), value in numpy_items(values):
                    changes.append(Change(kind, f"{name} {pin} [{i},{j}]", value,
                                          float(new.arcs[pin].tables[kind][i, j])))
        for pin, pair in old.capacitance.items():
            for edge, value, other in zip(("rise", "fall"), pair, new.capacitance[pin]):
                changes.append(Change("capacitance", f"{name} {pin} {edge}", value, other))
        if set(old.leakage) != set(new.leakage):
            raise CompareError(f"{after_path}: {name} has other leakage states than in {before_path}")
        for state, value in old.leakage.items():
            changes.append(Change("leakage", f"{name} {state}", value, new.leakage[state]))
    return changes


def numpy_items(values):
    return [((i, j), float(values[i, j])) for i in range(values.shape[0]) for j in range(values.shape[1])]


# ----------------------------------------------------------------------
# Method B samples
# ----------------------------------------------------------------------

def _rows(path):
    try:
        text = readback.text_of(path)
    except readback.ReadbackError as error:
        raise CompareError(str(error)) from None
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or "label" not in rows[0]:
        raise CompareError(f"{path}: no header with a label column")
    header = rows[0]
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise CompareError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        found[row[header.index("label")]] = dict(zip(header, row))
    return header, found


def _number(text, where):
    value = characterise._number(text)
    if value is None:
        raise CompareError(f"{where}: {text!r} is not a finite number")
    return value


def sample_kind(column):
    """Kind of a samples column, or None for the columns that are no result."""
    if column.count("/") == 3:
        return column.split("/")[1]
    if column.startswith("leakage_nw/"):
        return "leakage"
    if column.startswith("capacitance_pf/"):
        return "capacitance"
    if column == "power_uw":
        return "study power"
    if column.startswith("dvth_"):
        return "shift"
    return None


def sample_changes(before_path, after_path):
    header, before = _rows(before_path)
    other, after = _rows(after_path)
    if header != other or set(before) != set(after):
        raise CompareError(f"{after_path}: columns or samples differ from {before_path}")
    changes = []
    for label, row in before.items():
        for column in header:
            kind = sample_kind(column)
            if kind is None or (kind == "study power" and row[column] == after[label][column] == ""):
                continue
            where = f"{after_path} {label} {column}"
            changes.append(Change(kind, f"{label} {column}", _number(row[column], where),
                                  _number(after[label][column], where)))
    return changes


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def pairs(before, after):
    """Files to compare: two files, or the same names in two folders."""
    before, after = Path(before), Path(after)
    if before.is_dir() != after.is_dir():
        raise CompareError(f"{before} and {after} are not both folders or both files")
    if not before.is_dir():
        return [(before, after)]
    names = sorted(path.name for path in before.iterdir() if path.suffix in (".lib", ".csv"))
    if not names:
        raise CompareError(f"{before} holds no .lib or .csv file")
    missing = [name for name in names if not (after / name).is_file()]
    if missing:
        raise CompareError(f"{after} lacks {', '.join(missing)}")
    return [(before / name, after / name) for name in names]


def compare(before, after):
    changes = []
    for old, new in pairs(before, after):
        reader = sample_changes if old.suffix == ".csv" else liberty_changes
        changes += [Change(change.kind, f"{old.name} {change.place}", change.before, change.after)
                    for change in reader(old, new)]
    if not changes:
        raise CompareError(f"{before}: nothing to compare")
    return changes


def report(changes):
    lines = [f"{'kind':<16} {'entries':>7} {'largest change':>16} {'of allowed':>10}  place"]
    counts = {}
    for change in changes:
        counts[change.kind] = counts.get(change.kind, 0) + 1
    for kind, change in sorted(largest(changes).items()):
        difference = change.after - change.before
        lines.append(f"{kind:<16} {counts[kind]:7d} {difference:16.6g} {change.share:10.3f}  {change.place} "
                     f"({change.before:.6g} to {change.after:.6g})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sidrift.compare",
                                     description="largest change of each table kind between two builds")
    parser.add_argument("before", help="Liberty file, samples CSV, or a folder of either")
    parser.add_argument("after")
    arguments = parser.parse_args(argv)
    try:
        changes = compare(arguments.before, arguments.after)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(report(changes))
    beyond = [change for change in changes if change.share > 1]
    if beyond:
        print(f"compare: {len(beyond)} of {len(changes)} entries changed beyond 0.1 ps or 0.1 %", file=sys.stderr)
        return 1
    print(f"compare: all {len(changes)} entries within 0.1 ps or 0.1 %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
