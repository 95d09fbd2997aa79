# ----------------------------------------------------------------------
# kitreport.py  Kit reference errors from sign-off's report
# ----------------------------------------------------------------------

import argparse
import csv
import json
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class TableError:
    cell: str
    table: str
    entries: int
    median_pct: float
    worst_pct: float
    worst_index: str


def error_pct(own, kit):
    return (own - kit) / abs(kit) * 100


def read_csv(path):
    """Rows of sign-off's models/reference.CORNER.csv; a missing column or number fails."""
    path = Path(path)
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    rows = []
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            raise ReportError(f"{path}: expected columns {', '.join(COLUMNS)}, found {reader.fieldnames}")
        for number, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: own_ps {row['own_ps']!r} or kit_ps {row['kit_ps']!r} "
                                  f"is not a number") from None
            if kit == 0:
                raise ReportError(f"{path}:{number}: kit_ps is zero, so no relative error exists")
            rows.append((row["cell"], row["table"], row["index"], error_pct(own, kit)))
    if not rows:
        raise ReportError(f"{path}: no entries")
    return rows


def table_errors(rows):
    """Median of the absolute error and the signed worst of each cell's table."""
    groups = {}
    for cell, table, index, error in rows:
        groups.setdefault((cell, table), []).append((error, index))
    result = []
    for (cell, table), entries in groups.items():
        worst = max(entries, key=lambda entry: abs(entry[0]))
        result.append(TableError(cell, table, len(entries), statistics.median(abs(error) for error, _ in entries),
                                 worst[0], worst[1]))
    return result


def cell_medians(rows):
    groups = {}
    for cell, _, _, error in rows:
        groups.setdefault(cell, []).append(abs(error))
    return {cell: statistics.median(errors) for cell, errors in groups.items()}


def corner_medians(report):
    """Sign-off's own median and verdict of every corner's reference item."""
    path = Path(report)
    try:
        data = json.loads(path.read_text())
        items = data["checks"]["reference"]["items"]
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: cannot read the reference check ({error!r})") from None
    result = {}
    for item in items:
        name = str(item.get("name", ""))
        corner = name.removesuffix("/extracted")
        value = data.get("figures", {}).get(f"kit_median_error_{corner}_extracted_pct")
        if corner == name or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: reference item {name!r} has no median figure")
        result[corner] = (value, item.get("status"))
    if not result:
        raise ReportError(f"{path}: the reference check has no item")
    return result


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def simple_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(values):
        return "  ".join(str(value).ljust(width) for value, width in zip(values, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def text(folder):
    """Tables of sign-off's medians and each cell's errors, as reStructuredText."""
    folder = Path(folder)
    medians = corner_medians(folder / "report.json")
    lines = simple_table(["Corner", "Median (%)", "Result"],
                         [[corner, f"{value:.2f}", status] for corner, (value, status) in medians.items()])
    rows = []
    for corner in medians:
        entries = read_csv(folder / "models" / f"reference.{corner}.csv")
        errors = {(entry.cell, entry.table): entry for entry in table_errors(entries)}
        for cell, median in cell_medians(entries).items():
            row = [corner, short(cell), f"{median:.1f}"]
            for table in TABLES:
                entry = errors.get((cell, table))
                row.append(f"{entry.median_pct:.1f} / {entry.worst_pct:+.1f}" if entry else "none")
            rows.append(row)
    lines += [""] + simple_table(["Corner", "Cell", "Median (%)", *(f"{table} (%)" for table in TABLES)], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sidrift.kitreport", description="tables of the kit reference document")
    parser.add_argument("folder", help="sign-off's output folder of signoff/kit.toml, such as build/signoff/kit")
    parser.add_argument("--out", type=Path, help="file for the tables (default: standard output)")
    arguments = parser.parse_args(argv)
    try:
        tables = text(arguments.folder)
    except ReportError as error:
        print(f"kitreport: {error}", file=sys.stderr)
        return 1

    if arguments.out is None:
        sys.stdout.write(tables)
    else:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(tables)
        print(f"kitreport: tables written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
