# ----------------------------------------------------------------------
# report.py  Study report and its figures from one build
# ----------------------------------------------------------------------

import bisect
import csv
import io
import json
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from . import bti, breakdown, fit, paths  # noqa: E402
from .characterisation import build, readback, study  # noqa: E402

KINDS   = ("delay", "slew", "power")
CLASSES = ("logic", "shifter")
METHODS = {"method_a": "Method A", "method_b": "Method B", "method_c": "Method C"}

# Histogram bins of the signed error over its bound; the end bins take the rest
BIN_WIDTH = 0.1
BIN_LIMIT = 5.0

# Sign-off's own bounds of the arcs it compares
SIGNOFF_DELAY_PCT = 5.0
SIGNOFF_DELAY_PS  = 2.0
SIGNOFF_ENERGY    = 1.35

# Reference figures of the build must agree with the study tables to their printed digits
AGREE_PS = 0.01

DPI = 100

SHIFT_COLUMNS    = ("corner", "cell", "device", "polarity", "vstress_v", "vgs_v", "vth0_v", "alpha", "seconds",
                    "dvth_v", "extrapolated")
STUDY_COLUMNS    = ("cell", "corner", "tau_01_ps", "tau_10_ps", "tau_prop_ps", "power_uw")
FIT_COLUMNS      = ("part", "class", "point", "kind", "table", "pin", "slew_ns", "load_pf", "predicted", "reference",
                    "error", "bound")
METHOD_C_COLUMNS = ("corner", "cell", "kind", "table", "pin", "slew_ns", "load_pf", "method_c", "method_a", "error",
                    "share_of_bound")
CURVE_COLUMNS    = ("time", "seconds", "years", "estimate", "delay_ps", "normalised", "normalised_error_pct")
CROSSING_COLUMNS = ("pair", "shifter", "estimate", "crossing", "range", "not_resolved_from", "missing")
GATE_COLUMNS     = ("estimate", "corner", "shifter", "edge", "sta_ps", "spice_ps", "error_pct", "share_of_bound",
                    "result")
ENERGY_TEXT = re.compile(r" is (?P<table>[0-9.eE+-]+) fJ at .* the supplies give (?P<ngspice>[0-9.eE+-]+) fJ ")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

class Inputs:
    """Every file the report reads, each named in it."""

    def __init__(self, out):
        self.out = Path(out)
        self.read = []

    def text(self, path):
        try:
            text = readback.text_of(path)
        except readback.ReadbackError as error:
            raise ReportError(str(error)) from None
        self.read.append(Path(path))
        return text

    def rows(self, path, columns):
        """Rows of a CSV file with its line numbers; a missing column, a ragged row or no row fails."""
        reader = csv.DictReader(io.StringIO(self.text(path)))
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: no column {missing[0]}")
        found = []
        for line, row in enumerate(reader, start=2):
            if None in row or any(value is None for value in row.values()):
                raise ReportError(f"{path}:{line}: the row does not match the header")
            found.append((line, row))
        if not found:
            raise ReportError(f"{path}: no rows")
        return found


def number(path, line, row, column):
    text = row[column]
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{path}:{line}: {column} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}:{line}: {column} is not finite ({text!r})")
    return value


# ----------------------------------------------------------------------
# Shifts and study figures
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Shift:
    corner: str
    pair: str
    cell: str
    device: str
    seconds: float
    vstress: float
    vgs: float | None
    vth0: float
    alpha: float
    dvth: float
    extrapolated: bool


def read_shifts(inputs, mission):
    found = []
    for corner in mission.corners:
        path = inputs.out / "results" / "shifts" / f"{corner.name}.csv"
        for line, row in inputs.rows(path, SHIFT_COLUMNS):
            if row["corner"] != corner.name or row["cell"] not in mission.cells:
                raise ReportError(f"{path}:{line}: corner {row['corner']!r} or cell {row['cell']!r} does not "
                                  f"belong in it")
            if row["extrapolated"] not in ("yes", "no"):
                raise ReportError(f"{path}:{line}: extrapolated is {row['extrapolated']!r}")
            vgs = row["vgs_v"].strip()
            found.append(Shift(corner.name, corner.pair.name, row["cell"], row["device"],
                               number(path, line, row, "seconds"), number(path, line, row, "vstress_v"),
                               number(path, line, row, "vgs_v") if vgs else None, number(path, line, row, "vth0_v"),
                               number(path, line, row, "alpha"), number(path, line, row, "dvth_v"),
                               row["extrapolated"] == "yes"))
    return found


def read_study(inputs, mission):
    """tau_prop in ps and study power in uW of every cell at every corner."""
    found = {}
    for corner in mission.corners:
        path = inputs.out / "results" / "study" / f"{corner.name}.csv"
        for line, row in inputs.rows(path, STUDY_COLUMNS):
            if row["corner"] != corner.name:
                raise ReportError(f"{path}:{line}: corner {row['corner']!r} does not belong in it")
            found[(row["cell"], corner.name)] = (number(path, line, row, "tau_prop_ps"),
                                                 number(path, line, row, "power_uw"))
        missing = [name for name in mission.cells if (name, corner.name) not in found]
        if missing:
            raise ReportError(f"{path}: no row for {missing[0]}")
    return found


def fresh_name(mission, pair):
    try:
        return fit.fresh_corner(mission, pair)
    except fit.FitError as error:
        raise ReportError(str(error)) from None


def aged_corners(mission, pair):
    return [corner for corner in mission.corners if corner.pair == pair and corner.time.seconds > 0]


# ----------------------------------------------------------------------
# Errors of each method
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Error:
    """One compared figure: its error over its bound and in percent, each signed, and where it lies."""
    method: str
    cell: str
    cell_class: str
    kind: str
    point: str
    share: float
    percent: float
    where: str
    value: float
    reference: float


def percent_of(error, reference):
    if reference == 0:
        return math.copysign(math.inf, error) if error else 0.0
    return 100 * error / abs(reference)


def signed_share(error, bound, where):
    if not bound > 0:
        raise ReportError(f"{where}: bound {bound!r} is not positive")
    return error / bound


def read_method_b(inputs, library, cells):
    """Method B's error on every unseen point, and its study figures at the aged corners."""
    path = inputs.out / "fit" / "errors.csv"
    errors = []
    figures = {}
    for line, row in inputs.rows(path, FIT_COLUMNS):
        where = f"{path}:{line}"
        cell, _, pair = row["part"].partition("/")
        if cell not in cells:
            continue
        kind = row["kind"]
        if kind not in KINDS:
            raise ReportError(f"{where}: kind {kind!r}")
        cell_class = class_of(library, cell)
        if row["class"] != cell_class:
            raise ReportError(f"{where}: class {row['class']!r} of {cell}, which is a {cell_class} cell")
        predicted, reference = number(path, line, row, "predicted"), number(path, line, row, "reference")
        error = number(path, line, row, "error")
        errors.append(Error("method_b", cell, cell_class, kind, row["point"],
                            signed_share(error, number(path, line, row, "bound"), where),
                            percent_of(error, reference), entry_place(row), predicted, reference))
        if not row["point"].startswith("held_"):
            figures.setdefault((cell, row["point"]), []).append((line, row, predicted, reference))
    parts = {error.cell for error in errors}
    missing = [cell for cell in cells if cell not in parts]
    if missing:
        raise ReportError(f"{path}: no unseen point of {missing[0]}")
    return errors, figures


def read_method_c(inputs, library):
    """Method C's error on every table entry and study power, and its rows by cell and corner."""
    path = inputs.out / "derate" / "method_c.csv"
    errors = []
    figures = {}
    for line, row in inputs.rows(path, METHOD_C_COLUMNS):
        where = f"{path}:{line}"
        cell = row["cell"]
        if cell not in library.cells:
            raise ReportError(f"{where}: {cell!r} is not a cell of the library")
        kind = row["kind"]
        if kind not in KINDS:
            raise ReportError(f"{where}: kind {kind!r}")
        error = number(path, line, row, "error")
        share = number(path, line, row, "share_of_bound")
        if share < 0:
            raise ReportError(f"{where}: share_of_bound is negative")
        predicted, reference = number(path, line, row, "method_c"), number(path, line, row, "method_a")
        errors.append(Error("method_c", cell, class_of(library, cell), kind, row["corner"],
                            math.copysign(share, error), percent_of(error, reference), entry_place(row), predicted,
                            reference))
        figures.setdefault((cell, row["corner"]), []).append((line, row, predicted, reference))
    return errors, figures


def entry_place(row):
    if row["kind"] == "power":
        return "study power"
    return f"{row['pin']} {row['table']}, slew {row['slew_ns']} ns, load {float(row['load_pf']) * 1e3:g} fF"


def farthest(table, values):
    """The ngspice value furthest from the table's; the first of equals."""
    return fit.largest(values, lambda value: abs(value - table), "ngspice value")


def read_method_a(inputs, library, path):
    """Method A's error from sign-off's arcs items: delay and slew figures, and energy from its text."""
    try:
        report = json.loads(inputs.text(path))
        items = report["checks"]["arcs"]["items"]
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no arcs check with items") from None
    if not isinstance(items, list):
        raise ReportError(f"{path}: the arcs items are not a list")
    errors = []
    for item in items:
        name = item.get("name", "") if isinstance(item, dict) else ""
        parts = name.split("/")
        if len(parts) < 3:
            raise ReportError(f"{path}: arcs item {name!r} is not CELL/CORNER/KIND/...")
        cell, corner, kind = parts[:3]
        if kind not in ("delay", "slew", "energy"):
            continue
        if cell not in library.cells:
            raise ReportError(f"{path}: arcs item {name} names no cell of the library")
        if kind == "energy":
            found = ENERGY_TEXT.search(item.get("text", ""))
            if found is None:
                raise ReportError(f"{path}: energy of arcs item {name} is not read from {item.get('text')!r}")
            table, ngspice = float(found["table"]), float(found["ngspice"])
            if not (table > 0 and ngspice > 0):
                raise ReportError(f"{path}: arcs item {name} gives an energy that is not positive")
            share = math.log(table / ngspice) / math.log(SIGNOFF_ENERGY)
            errors.append(Error("method_a", cell, class_of(library, cell), "power", corner, share,
                                100 * (table / ngspice - 1), "/".join(parts[3:]), table, ngspice))
            continue
        table, values = item.get("table_ps"), item.get("ngspice_ps")
        if (not isinstance(table, (int, float)) or not isinstance(values, list) or not values
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)
                or not math.isfinite(table)):
            raise ReportError(f"{path}: arcs item {name} has no table_ps and ngspice_ps figures")
        ngspice = farthest(table, values)
        bound = max(SIGNOFF_DELAY_PCT / 100 * abs(ngspice), SIGNOFF_DELAY_PS)
        errors.append(Error("method_a", cell, class_of(library, cell), kind, corner, (table - ngspice) / bound,
                            percent_of(table - ngspice, ngspice), "/".join(parts[3:]), table, ngspice))
    return errors, report.get("verdict")


def class_of(library, cell):
    return fit.cell_class(library.cells[cell])


# ----------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------

def bin_edges():
    count = round(2 * BIN_LIMIT / BIN_WIDTH)
    return [round(-BIN_LIMIT + index * BIN_WIDTH, 9) for index in range(count + 1)]


def histogram(shares):
    """Counts below the first edge, in each bin [low, high), and at or above the last edge."""
    edges = bin_edges()
    counts = [0] * (len(edges) + 1)
    for share in shares:
        counts[bisect.bisect_right(edges, share)] += 1
    return counts


def histograms(errors):
    """Counts of every method, class and kind; an empty one fails."""
    found = {}
    for method in sorted({error.method for error in errors}):
        for cell_class in CLASSES:
            for kind in KINDS:
                shares = [error.share for error in errors if (error.method, error.cell_class, error.kind)
                          == (method, cell_class, kind)]
                if not shares:
                    raise ReportError(f"{METHODS[method]} has no {kind} error of a {cell_class} cell; "
                                      f"its histogram would be empty")
                found[(method, cell_class, kind)] = (histogram(shares), shares)
    return found


def histogram_table(found):
    edges = bin_edges()
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["method", "class", "kind", "low", "high", "count"])
    for (method, cell_class, kind), (counts, _) in found.items():
        lows = ["-inf"] + [f"{edge:g}" for edge in edges]
        highs = [f"{edge:g}" for edge in edges] + ["inf"]
        for low, high, count in zip(lows, highs, counts):
            writer.writerow([method, cell_class, kind, low, high, count])
    return text.getvalue()


def least_share(errors):
    """The error of least signed share, the most optimistic; the first of equals."""
    return fit.largest(errors, lambda error: -error.share, "error")


def largest_share(shares):
    """The share of largest size, with its sign; the first of equals."""
    return fit.largest(shares, abs, "share")


# ----------------------------------------------------------------------
# Cell degradation
# ----------------------------------------------------------------------

def centre_figures(rows, cell, first_pin, slew, load, where):
    """tau_prop and power of one cell at one corner from a method's table rows: (method, method A) each."""
    delays = {}
    power = None
    for line, row, value, reference in rows:
        if row["kind"] == "power":
            power = (value, reference)
        elif (row["table"] in ("cell_rise", "cell_fall") and row["pin"] == first_pin
              and math.isclose(float(row["slew_ns"]), slew, rel_tol=1e-6)
              and math.isclose(float(row["load_pf"]), load, rel_tol=1e-6)):
            delays[row["table"]] = (value, reference)
    if set(delays) != {"cell_rise", "cell_fall"} or power is None:
        raise ReportError(f"{where}: no cell_rise, cell_fall and power of {cell} at the study's point")
    tau = tuple((delays["cell_rise"][index] + delays["cell_fall"][index]) / 2 for index in (0, 1))
    return tau, power


def degradation(mission, library, figures_a, method_rows):
    """Normalised tau_prop and power of each method at every aged corner.

    A method's own method A column must give the study table's figure there,
    so a wrong pick of pin, slew or load fails.
    """
    found = {}
    for pair in mission.pairs:
        fresh = fresh_name(mission, pair)
        for name in mission.cells:
            tau0, power0 = figures_a[(name, fresh)]
            first = library.cells[name].inputs[0]
            slew, load = study.centre(mission.slews_ns), study.centre(mission.loads_pf[name])
            for corner in aged_corners(mission, pair):
                tau_a, power_a = figures_a[(name, corner.name)]
                found[("method_a", name, corner.name)] = (tau_a / tau0, power_a / power0)
                for method, (path, rows, chosen) in method_rows.items():
                    if name not in chosen:
                        continue
                    key = (name, corner.name)
                    if key not in rows:
                        raise ReportError(f"{path}: no row of {name} at {corner.name}")
                    (tau, tau_ref), (power, power_ref) = centre_figures(rows[key], name, first, slew, load, path)
                    if abs(tau_ref - tau_a) > AGREE_PS or abs(power_ref - power_a) > 1e-4:
                        raise ReportError(f"{path}: method A's tau_prop {tau_ref:.4f} ps and power {power_ref:.4f} "
                                          f"uW of {name} at {corner.name} differ from the study table's "
                                          f"{tau_a:.2f} ps and {power_a:.4f} uW")
                    found[(method, name, corner.name)] = (tau / tau0, power / power0)
    return found


# ----------------------------------------------------------------------
# Path study, breakdown and the study's own figures
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Curve:
    """One estimate of one path: normalised delay, and its error against direct SPICE where both exist."""
    estimate: str
    seconds: list
    years: list
    normalised: list
    errors: list


def read_paths(inputs, mission, library):
    """Normalised delay of every estimate of every path, by pair and shifter."""
    found = {}
    for pair in mission.pairs:
        for name in paths.shifters(library):
            path = inputs.out / "results" / "path" / f"{pair.name}_{name}.csv"
            points = {}
            for line, row in inputs.rows(path, CURVE_COLUMNS):
                if row["estimate"] not in paths.ESTIMATES:
                    raise ReportError(f"{path}:{line}: estimate {row['estimate']!r}")
                error = row["normalised_error_pct"].strip()
                points.setdefault(row["estimate"], []).append(
                    (number(path, line, row, "seconds"), number(path, line, row, "years"),
                     number(path, line, row, "normalised"),
                     number(path, line, row, "normalised_error_pct") if error else None))
            for estimate in ("spice", "method_a"):
                if estimate not in points:
                    raise ReportError(f"{path}: no {paths.ESTIMATES[estimate]} rows")
            found[(pair.name, name)] = [Curve(estimate, *(list(column) for column in zip(*values)))
                                        for estimate, values in points.items()]
    return found


def read_crossings(inputs, mission, library):
    path = inputs.out / "results" / "path" / "crossings.csv"
    found = {}
    for line, row in inputs.rows(path, CROSSING_COLUMNS):
        if row["estimate"] not in paths.ESTIMATES:
            raise ReportError(f"{path}:{line}: estimate {row['estimate']!r}")
        found[(row["pair"], row["shifter"], row["estimate"])] = row
    shifters = paths.shifters(library)
    for pair in mission.pairs:
        for name in shifters:
            if (pair.name, name, "spice") not in found:
                raise ReportError(f"{path}: no direct SPICE crossing of {name} at {pair.name}")
    return found


def read_gate(inputs):
    path = inputs.out / "results" / "path" / "gate.csv"
    found = []
    for line, row in inputs.rows(path, GATE_COLUMNS):
        if row["result"] not in ("pass", "miss"):
            raise ReportError(f"{path}:{line}: result {row['result']!r}")
        found.append((row["estimate"], row["corner"], row["shifter"], row["edge"], number(path, line, row, "sta_ps"),
                      number(path, line, row, "spice_ps"), number(path, line, row, "error_pct"), row["result"]))
    return found


def read_breakdown(inputs, mission, library):
    path = inputs.out / "results" / "breakdown.csv"
    found = {}
    for line, row in inputs.rows(path, breakdown.COLUMNS):
        values = {column: number(path, line, row, column)
                  for column in ("tau_prop_ps", "change_ps", "change_pct", "share_pct")}
        found.setdefault((row["pair"], row["cell"]), []).append((row["aged"], row["dvth_mv"], values))
    for pair in mission.pairs:
        for name in paths.shifters(library):
            runs = [aged for aged, _, _ in found.get((pair.name, name), [])]
            if breakdown.ALL not in runs or breakdown.FRESH not in runs:
                raise ReportError(f"{path}: no fresh and all-device runs of {name} at {pair.name}")
    return found


@dataclass(frozen=True)
class Quoted:
    cell: str
    quantity: str
    time: str
    supplies: str
    words: str
    place: str
    change_pct: float | None


def read_reference(inputs, path, mission):
    text = inputs.text(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    try:
        title, process = str(data["title"]), str(data["process"])
        found = []
        for entry in data["figure"]:
            if entry["cell"] not in mission.cells or entry["quantity"] not in ("tau_prop", "power"):
                raise ReportError(f"{path}: figure of {entry['cell']!r}, {entry['quantity']!r} is not one of ours")
            if entry["time"] not in [time.name for time in mission.times if time.seconds > 0]:
                raise ReportError(f"{path}: time {entry['time']!r} is not an aged mission time")
            value = entry.get("change_pct")
            if value is not None and not isinstance(value, (int, float)):
                raise ReportError(f"{path}: change_pct {value!r} is not a number")
            found.append(Quoted(entry["cell"], entry["quantity"], entry["time"], str(entry["supplies"]),
                                str(entry["words"]), str(entry["place"]), value))
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: a figure lacks {error}") from None
    if not found:
        raise ReportError(f"{path}: no figure")
    return title, process, found


def commit_of(inputs, mission):
    """Generator commit that the first corner's Liberty header gives."""
    path = inputs.out / "lib" / f"sidrift_{mission.corners[0].name}.lib"
    found = re.search(r"Generator commit (.+?)\.\n", inputs.text(path))
    if found is None:
        raise ReportError(f"{path}: no generator commit in the header")
    return found[1]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def save(figure, path):
    # Fixed spacing, because tight_layout measures every tick label of every panel
    width, height = figure.get_size_inches()
    figure.subplots_adjust(left=0.9 / width, right=1 - 0.2 / width, bottom=0.6 / height, top=1 - 0.6 / height,
                           hspace=0.5, wspace=0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def years(seconds):
    return seconds / paths.YEAR


def shift_figure(shifts, mission, path):
    cells = list(mission.cells)
    columns = 4
    rows = math.ceil(len(cells) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(16, 4 * rows), squeeze=False)
    for index, name in enumerate(cells):
        axis = axes[index // columns][index % columns]
        devices = sorted({entry.device for entry in shifts if entry.cell == name})
        for device in devices:
            for pair, style in zip(mission.pairs, ("-", "--")):
                points = sorted((entry.seconds, entry.dvth) for entry in shifts
                                if (entry.cell, entry.device, entry.pair) == (name, device, pair.name)
                                and entry.seconds > 0)
                axis.plot([years(seconds) for seconds, _ in points], [value * 1e3 for _, value in points],
                          style, marker="o", markersize=3, label=f"{device} {pair.name}")
        axis.set_xscale("log")
        axis.set_title(name)
        axis.set_xlabel("age (years)")
        axis.set_ylabel("dVth (mV)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6)
    for index in range(len(cells), rows * columns):
        axes[index // columns][index % columns].axis("off")
    figure.suptitle(f"pMOS threshold shift, K {bti.K:g}, n {bti.EXPONENT:.4f}, Ea {bti.ACTIVATION_EV:g} eV, "
                    f"T_A {mission.ageing_temperature_c:g} C; solid {mission.pairs[0].name}, dashed "
                    f"{mission.pairs[-1].name}")
    save(figure, path)


def degradation_figure(found, mission, index, label, path):
    cells = list(mission.cells)
    columns = 4
    rows = math.ceil(len(cells) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(16, 4 * rows), squeeze=False)
    for position, name in enumerate(cells):
        axis = axes[position // columns][position % columns]
        for pair, style in zip(mission.pairs, ("-", "--")):
            for method, colour, marker in zip(METHODS, ("C0", "C1", "C2"), ("o", "x", "^")):
                points = [(years(corner.time.seconds), found[(method, name, corner.name)][index])
                          for corner in aged_corners(mission, pair) if (method, name, corner.name) in found]
                if points:
                    axis.plot([x for x, _ in points], [y for _, y in points], style, color=colour, marker=marker,
                              markersize=4, label=f"{METHODS[method]} {pair.name}")
        axis.set_xscale("log")
        axis.set_title(name)
        axis.set_xlabel("age (years)")
        axis.set_ylabel(f"{label} / {label} at t = 0")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6)
    for position in range(len(cells), rows * columns):
        axes[position // columns][position % columns].axis("off")
    save(figure, path)


def histogram_figure(found, method, path):
    edges = bin_edges()
    figure, axes = pyplot.subplots(len(CLASSES), len(KINDS), figsize=(15, 7), squeeze=False)
    for row, cell_class in enumerate(CLASSES):
        for column, kind in enumerate(KINDS):
            axis = axes[row][column]
            counts, shares = found[(method, cell_class, kind)]
            # Log counts, so that a tail of a few figures shows beside thousands
            axis.stairs(counts[1:-1], edges, fill=True, color="C0", baseline=0.5)
            axis.stairs([counts[0]], [edges[0] - BIN_WIDTH, edges[0]], fill=True, color="C3", baseline=0.5)
            axis.stairs([counts[-1]], [edges[-1], edges[-1] + BIN_WIDTH], fill=True, color="C3", baseline=0.5)
            axis.set_yscale("log")
            axis.set_ylim(bottom=0.5)
            for bound in (-1.0, 1.0):
                axis.axvline(bound, color="black", linestyle="--", linewidth=1)
            inside = [share for share in shares if edges[0] <= share < edges[-1]] or [0.0]
            axis.set_xlim(min(-1.5, min(inside) - BIN_WIDTH) if counts[0] == 0 else edges[0] - 2 * BIN_WIDTH,
                          max(1.5, max(inside) + BIN_WIDTH) if counts[-1] == 0 else edges[-1] + 2 * BIN_WIDTH)
            axis.set_title(f"{cell_class}, {kind}: {len(shares)} figures")
            axis.set_xlabel("error / bound (red: beyond the axis)")
            axis.set_ylabel("count")
    figure.suptitle(METHODS[method])
    save(figure, path)


def path_figure(curves, mission, shifters, path):
    figure, axes = pyplot.subplots(len(mission.pairs), len(shifters), figsize=(5 * len(shifters),
                                                                             4 * len(mission.pairs)), squeeze=False)
    for row, pair in enumerate(mission.pairs):
        for column, name in enumerate(shifters):
            axis = axes[row][column]
            for curve in curves[(pair.name, name)]:
                points = [(x, y) for x, y in zip(curve.years, curve.normalised) if x > 0]
                axis.plot([x for x, _ in points], [y for _, y in points], marker="o", markersize=3,
                          label=paths.ESTIMATES[curve.estimate])
            axis.axhline(paths.MARGIN, color="black", linestyle=":", linewidth=1, label="30 % margin")
            axis.set_xscale("log")
            axis.set_title(f"10 x sd_inv + {name}, {pair.name}")
            axis.set_xlabel("age (years)")
            axis.set_ylabel("path delay / delay at t = 0")
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=7)
    save(figure, path)


def breakdown_figure(found, mission, shifters, path):
    figure, axes = pyplot.subplots(len(mission.pairs), len(shifters), figsize=(5 * len(shifters),
                                                                             3.5 * len(mission.pairs)),
                                   squeeze=False)
    for row, pair in enumerate(mission.pairs):
        for column, name in enumerate(shifters):
            axis = axes[row][column]
            runs = [(aged, values) for aged, _, values in found[(pair.name, name)] if aged != breakdown.FRESH]
            axis.bar([aged for aged, _ in runs], [values["change_pct"] for _, values in runs],
                     color=["C3" if aged == breakdown.ALL else "C0" for aged, _ in runs])
            axis.axhline(0, color="black", linewidth=0.5)
            axis.set_title(f"{name}, {pair.name}_{breakdown.TIME}")
            axis.set_ylabel("tau_prop change (%)")
            axis.tick_params(axis="x", labelsize=7, rotation=45)
    save(figure, path)


# ----------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return lines


def change(value):
    return f"{(value - 1) * 100:+.1f} %"


def spaced(label):
    """A time label as prose writes it, 10y as 10 y."""
    return re.sub(r"^([0-9.]+)", r"\1 ", label)


def last_corner(mission, pair):
    return max(aged_corners(mission, pair), key=lambda corner: corner.time.seconds)


@dataclass
class Build:
    """What one build holds, as the report reads it."""
    mission: object
    library: object
    ci: bool
    commit: str
    shifts: list
    errors: list
    verdict: str
    found: dict
    curves: dict
    crossings: dict | None
    gate: list
    parts: dict
    quoted: tuple
    not_built: list


def findings(data):
    """The build's answer, in a few sentences and one table."""
    mission = data.mission
    inverter = paths.INVERTER
    shifters = paths.shifters(data.library)
    lines = []
    rows = []
    faster = {}
    for name in mission.cells:
        row = [name]
        for pair in mission.pairs:
            corner = last_corner(mission, pair)
            own = data.found[("method_a", name, corner.name)][0]
            reference = data.found[("method_a", inverter, corner.name)][0]
            ratio = (own - 1) / (reference - 1)
            row += [change(own), f"{ratio:.2f}"]
            if own > reference:
                faster.setdefault(name, []).append(f"{ratio:.2f} times at {corner.name}")
        rows.append(row)
    header = ["Cell"]
    for pair in mission.pairs:
        corner = last_corner(mission, pair)
        header += [f"tau_prop at {corner.name}", "over sd_inv's"]
    last = paths.duration(last_corner(mission, mission.pairs[0]).time.seconds)
    lines.append(f"The table below gives each cell's tau_prop change at {last} from method A, and that change "
                 f"over the inverter's.")
    lines += [""] + table(header, rows) + [""]
    if faster:
        lines.append("At the last mission time " + "; ".join(f"{name} ages {' and '.join(items)}"
                                                               for name, items in faster.items())
                     + ", each a multiple of the inverter's change.")
    else:
        lines.append("No cell ages faster than the inverter at the last mission time.")
    lines.append("")

    # Flat inverter derate on the shifters
    items = []
    for name in shifters:
        parts = []
        for pair in mission.pairs:
            corner = last_corner(mission, pair)
            error = data.found[("method_c", name, corner.name)][0] / data.found[("method_a", name, corner.name)][0] - 1
            parts.append(f"{error * 100:+.1f} % at {corner.name}")
        delays = [error for error in data.errors if (error.method, error.cell, error.kind) == ("method_c", name,
                                                                                                "delay")]
        low = least_share(delays)
        items.append(f"{name}, tau_prop {', '.join(parts)}, and {low.value - low.reference:+.1f} ps on its "
                     f"most optimistic delay entry ({low.value:.1f} against {low.reference:.1f} ps, {low.where} "
                     f"at {low.point})")
    lines.append("The flat inverter derate (method C) against method A, where a negative error is optimistic: "
                 + "; ".join(items) + ".")
    lines.append("")
    items = []
    for pair in mission.pairs:
        corner = last_corner(mission, pair)
        for name in shifters:
            curve = {item.estimate: item for item in data.curves[(pair.name, name)]}.get("method_c")
            if curve is None or corner.time.seconds not in curve.seconds:
                raise ReportError(f"no method C path estimate of {name} at {corner.name}")
            error = curve.errors[curve.seconds.index(corner.time.seconds)]
            items.append(f"{name} at {corner.name} {error:+.1f} %")
    lines.append("On the path of ten sd_inv and one shifter, the normalised delay of method C against direct "
                 "SPICE is " + ", ".join(items) + ", because d(t) is taken at the grid centre while the path's "
                 "inverters run at a faster input slew and a smaller load.")
    lines.append("")

    # Crossings
    if data.crossings is None:
        lines.append("The crossing times of the 30 % margin are not built in this run (the path study's log time grid "
                     "runs in make study).")
    else:
        items = []
        for pair in mission.pairs:
            for name in shifters:
                direct = data.crossings[(pair.name, name, "spice")]
                flat = data.crossings.get((pair.name, name, "method_c"))
                text = f"{name} at {pair.name}: direct SPICE {direct['crossing']}"
                if flat is not None and not flat["missing"]:
                    text += f", method C {flat['crossing']}"
                items.append(text)
        lines.append("First crossing of the 30 % margin by the path of ten sd_inv and one shifter: "
                     + "; ".join(items) + ".")
    lines.append("")
    lines.append(f"The model's constants K {bti.K:g}, n {bti.EXPONENT:.4f} and Ea {bti.ACTIVATION_EV:g} eV were "
                 "fitted to a 32 nm high-k process, so these shifts are a study of the method and not a prediction "
                 "for sky130. This release ages the pMOS only (NBTI), so the nMOS pull-downs of the shifters do not "
                 "age here.")
    return lines


def shift_lines(data):
    mission = data.mission
    lines = []
    flagged = sorted({entry.corner for entry in data.shifts if entry.extrapolated})
    lines.append(f"Figure shifts.png plots the threshold shift of every aged pMOS against age at both pairs. The "
                 f"model is the closed-form BTI model with K {bti.K:g}, n {bti.EXPONENT:.4f} and Ea "
                 f"{bti.ACTIVATION_EV:g} eV at T_A {mission.ageing_temperature_c:g} C. "
                 + (f"The ageing temperature is outside the model's range, and the extrapolation flag is set at "
                    f"{', '.join(flagged)}." if flagged else
                    "The ageing temperature lies inside the model's range, and no shift carries the extrapolation "
                    "flag."))
    lines += ["", "![Device shifts](shifts.png)", ""]
    corners = [last_corner(mission, pair) for pair in mission.pairs]
    lines.append("The table below gives each device's shift at the last mission time.")
    lines.append("")
    rows = []
    for name in mission.cells:
        devices = [entry.device for entry in data.shifts if entry.corner == corners[0].name and entry.cell == name]
        for device in devices:
            values = []
            for corner in corners:
                found = [entry for entry in data.shifts if (entry.corner, entry.cell, entry.device)
                         == (corner.name, name, device)]
                values.append(f"{found[0].dvth * 1e3:.1f}" if found else "none")
            rows.append([name, device] + values)
    lines += table(["Cell", "Device"] + [f"dVth at {corner.name} (mV)" for corner in corners], rows)
    return lines


def stress_lines(data):
    mission = data.mission
    lines = ["The table below gives the stress ratio alpha, the stress voltage and |Vth0| of every aged device, "
             "from the stress runs of the reference workload.", ""]
    fresh = [fresh_name(mission, pair) for pair in mission.pairs]
    rows = []
    for name in mission.cells:
        devices = [entry.device for entry in data.shifts if entry.corner == fresh[0] and entry.cell == name]
        for device in devices:
            row = [name, device]
            for corner in fresh:
                found = [entry for entry in data.shifts if (entry.corner, entry.cell, entry.device)
                         == (corner, name, device)]
                if not found:
                    raise ReportError(f"no stress row of {name}/{device} at {corner}")
                entry = found[0]
                row += [f"{entry.alpha:.4f}", f"{entry.vstress:.4f}", f"{entry.vth0:.4f}"]
            rows.append(row)
    header = ["Cell", "Device"]
    for pair in mission.pairs:
        header += [f"alpha {pair.name}", f"Vstress {pair.name} (V)", f"\\|Vth0\\| {pair.name} (V)"]
    return lines + table(header, rows)


def degradation_lines(data):
    mission = data.mission
    lines = ["Figures degradation_delay.png and degradation_power.png plot tau_prop and the study power of each "
             "cell against age, normalised to t = 0, for methods A, B and C at both pairs. Method A is the "
             "characterised corner, method B the fit at the 50 % workload and method C the fresh figure times the "
             "inverter's ratio.", "", "![Delay degradation](degradation_delay.png)", "",
             "![Power degradation](degradation_power.png)", ""]
    lines.append("The table below gives the normalised figures at the last mission time.")
    lines.append("")
    rows = []
    for pair in mission.pairs:
        corner = last_corner(mission, pair)
        for name in mission.cells:
            row = [name, corner.name]
            for index in (0, 1):
                for method in METHODS:
                    value = data.found.get((method, name, corner.name))
                    row.append("not built" if value is None else f"{value[index]:.4f}")
            rows.append(row)
    header = ["Cell", "Corner"] + [f"tau_prop {METHODS[method]}" for method in METHODS] \
        + [f"power {METHODS[method]}" for method in METHODS]
    return lines + table(header, rows)


def error_lines(data, found):
    lines = ["Figures errors_method_a.png, errors_method_b.png and errors_method_c.png give each method's error "
             "as a share of its bound, signed, per cell class and kind, with the bound drawn at -1 and 1. The "
             "counts are in histograms.csv.", ""]
    lines += table(["Method", "Compared against", "Delay and slew bound", "Power bound"], [
        ["Method A", "sign-off's ngspice runs of the committed aged netlists (arcs items of its report)",
         f"{SIGNOFF_DELAY_PCT:g} % or {SIGNOFF_DELAY_PS:g} ps, sign-off's",
         f"energy within a factor {SIGNOFF_ENERGY:g}, sign-off's (rise plus fall energy of one pin)"],
        ["Method B", "method A at the aged mission corners and the held-out samples, simulated directly",
         "the specification's unseen-point bound", "the specification's class bound on the study power"],
        ["Method C", "method A at the aged mission corners, every table entry",
         "method B's bound, drawn for comparison; method C is gated on none", "the same"]])
    lines += [""]
    for method in METHODS:
        lines += [f"![{METHODS[method]} errors](errors_{method}.png)", ""]
    lines.append("The table below summarises each histogram.")
    lines.append("")
    rows = []
    for (method, cell_class, kind), (counts, shares) in found.items():
        within = sum(abs(share) <= 1 for share in shares)
        rows.append([METHODS[method], cell_class, kind, len(shares), within,
                     f"{statistics.median(abs(share) for share in shares):.3f}", f"{largest_share(shares):+.3f}"])
    lines += table(["Method", "Class", "Kind", "Figures", "Within bound", "Median of abs(error / bound)",
                    "Largest error / bound"], rows)
    return lines


def path_lines(data, shifters):
    mission = data.mission
    lines = [f"Figure path.png plots the normalised delay of the path of ten sd_inv and one shifter against age, "
             f"for every estimate that this build holds, with the 30 % margin.", "", "![Path study](path.png)", ""]
    if data.crossings is not None:
        lines.append("The table below gives the first crossing of the 30 % margin and the range of times that each "
                     "estimate's measured error allows.")
        lines.append("")
        rows = []
        for pair in mission.pairs:
            for name in shifters:
                for estimate in paths.ESTIMATES:
                    row = data.crossings.get((pair.name, name, estimate))
                    if row is None:
                        continue
                    if row["missing"]:
                        rows.append([pair.name, name, paths.ESTIMATES[estimate], "not built", row["missing"],
                                     ""])
                    else:
                        others = [paths.ESTIMATES.get(item, item) for item in row["not_resolved_from"].split()]
                        rows.append([pair.name, name, paths.ESTIMATES[estimate], row["crossing"], row["range"],
                                     ", ".join(others) or "none"])
        lines += table(["Pair", "Shifter", "Estimate", "Crossing", "Range", "Not resolved from"], rows)
        lines.append("")
    lines.append("The table below gives the timed-path gate at the mission corners, the worst edge of each "
                 "estimate against the direct run.")
    lines.append("")
    rows = []
    for estimate in sorted({item[0] for item in data.gate}):
        items = [item for item in data.gate if item[0] == estimate]
        top = max(items, key=lambda item: abs(item[6]))
        passed = sum(item[7] == "pass" for item in items)
        rows.append([paths.ESTIMATES.get(estimate, estimate), f"{passed} of {len(items)}",
                     f"{top[2]} {top[3]} at {top[1]}", f"{top[4]:.1f} ps against {top[5]:.1f} ps",
                     f"{top[6]:+.2f} %"])
    return lines + table(["Estimate", "Edges within the bound", "Worst edge", "Delay", "Error"], rows)


def breakdown_lines(data, shifters):
    mission = data.mission
    lines = [f"Each shifter was simulated at {spaced(breakdown.TIME)} with one device aged by its own shift and every other "
             f"device fresh, then with every device aged, at the study's reference point. Figure breakdown.png "
             f"plots each run's tau_prop change; the share is the change over the all-device change. The "
             f"all-device and fresh runs equal the corner builds' study figures to their printed digits.", "",
             "![Shifter breakdown](breakdown.png)", "", "The table below gives every run.", ""]
    rows = []
    for pair in mission.pairs:
        for name in shifters:
            runs = data.parts[(pair.name, name)]
            single = sum(values["share_pct"] for aged, _, values in runs
                         if aged not in (breakdown.FRESH, breakdown.ALL))
            for aged, dvth, values in runs:
                if aged == breakdown.FRESH:
                    continue
                rows.append([pair.name, name, aged, dvth or "", f"{values['tau_prop_ps']:.2f}",
                             f"{values['change_ps']:+.2f}", f"{values['change_pct']:+.2f}",
                             f"{values['share_pct']:.1f}" if aged != breakdown.ALL
                             else f"100 (single devices sum to {single:.1f})"])
    return lines + table(["Pair", "Shifter", "Aged", "dVth (mV)", "tau_prop (ps)", "Change (ps)", "Change (%)",
                          "Share (%)"], rows)


def quoted_lines(data):
    title, process, quoted = data.quoted
    mission = data.mission
    lines = [f"The table below sets the percentages of \"{title}\", section 4, beside this build's method A "
             f"figures at the same age. The comparison is with a {process} process whose BTI constants the model "
             f"borrows, at other supplies (the study's swing is 0.3 V, ours 0.40 V), so it shows the trend and not "
             f"an agreement.", ""]
    rows = []
    for item in quoted:
        row = [item.cell, item.quantity, item.time, f"{item.words} ({item.supplies}; {item.place})"]
        for pair in mission.pairs:
            corner = f"{pair.name}_{item.time}"
            value = data.found[("method_a", item.cell, corner)][0 if item.quantity == "tau_prop" else 1]
            row.append(change(value))
        rows.append(row)
    return lines + table(["Cell", "Figure", "Age", "Study"] + [f"Ours at {pair.name}" for pair in mission.pairs],
                         rows)


def text(data, found, read):
    mission = data.mission
    shifters = paths.shifters(data.library)
    kind = "CI build (make test)" if data.ci else "study build (make study)"
    lines = ["# Ageing study of the Sidrift cells", "",
             f"Written by sidrift.report from the files of one {kind}, whose libraries name generator commit "
             f"{data.commit}. Sign-off's verdict in the report it read is {data.verdict}.", "",
             "## 1. Findings", ""]
    lines += findings(data)
    lines += ["", "## 2. Device shifts", ""] + shift_lines(data)
    lines += ["", "## 3. Stress ratios", ""] + stress_lines(data)
    lines += ["", "## 4. Cell degradation", ""] + degradation_lines(data)
    lines += ["", "## 5. Error of each method", ""] + error_lines(data, found)
    lines += ["", "## 6. Path study", ""] + path_lines(data, shifters)
    lines += ["", "## 7. Shifter breakdown", ""] + breakdown_lines(data, shifters)
    lines += ["", "## 8. Against the level-shifter study", ""] + quoted_lines(data)
    lines += ["", "## 9. Parts not built in this run", ""]
    lines += [f"- {item}" for item in data.not_built] or ["Every part of this report was built in this run."]
    lines += ["", "## 10. Files read", "", "The report was made from these files alone.", ""]
    lines += [f"- {path}" for path in read]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def run(mission, settings, out, ci=False, signoff=None, reference="config/study.toml"):
    """Read the build, draw every figure and write build/report/report.md; any missing input stops it."""
    out = Path(out)
    inputs = Inputs(out)
    library = build.Library.load(mission)
    signoff = Path(signoff) if signoff else out / "signoff" / "sidrift" / "report.json"
    fitted = list(settings.ci_cells) if ci else list(mission.cells)
    unknown = [name for name in fitted if name not in mission.cells]
    if unknown:
        raise ReportError(f"{unknown[0]} is not a cell of {mission.path}")
    not_built = []
    if ci:
        left = [name for name in mission.cells if name not in fitted]
        if left:
            not_built.append(f"method B of {', '.join(left)}: CI fits {', '.join(fitted)} only "
                             f"(make study fits every cell)")
        not_built.append("the path study's log time grid and its crossing times: CI times the paths at the mission "
                         "times only (make paths)")

    commit = commit_of(inputs, mission)
    shifts = read_shifts(inputs, mission)
    figures_a = read_study(inputs, mission)
    errors_b, rows_b = read_method_b(inputs, library, fitted)
    errors_c, rows_c = read_method_c(inputs, library)
    errors_a, verdict = read_method_a(inputs, library, signoff)
    degraded = degradation(mission, library, figures_a, {
        "method_b": (out / "fit" / "errors.csv", rows_b, fitted),
        "method_c": (out / "derate" / "method_c.csv", rows_c, list(mission.cells))})
    curves = read_paths(inputs, mission, library)
    crossings = None if ci else read_crossings(inputs, mission, library)
    gate = read_gate(inputs)
    parts = read_breakdown(inputs, mission, library)
    quoted = read_reference(inputs, reference, mission)

    errors = errors_a + errors_b + errors_c
    found = histograms(errors)
    data = Build(mission, library, ci, commit, shifts, errors, verdict, degraded, curves, crossings, gate, parts,
                 quoted, not_built)
    folder = out / "report"
    shifters = paths.shifters(library)
    shift_figure(shifts, mission, folder / "shifts.png")
    degradation_figure(degraded, mission, 0, "tau_prop", folder / "degradation_delay.png")
    degradation_figure(degraded, mission, 1, "power", folder / "degradation_power.png")
    for method in METHODS:
        histogram_figure(found, method, folder / f"errors_{method}.png")
    path_figure(curves, mission, shifters, folder / "path.png")
    breakdown_figure(parts, mission, shifters, folder / "breakdown.png")
    build.write_file(folder / "histograms.csv", histogram_table(found))
    build.write_file(folder / "report.md", text(data, found, inputs.read))
    return folder / "report.md"
