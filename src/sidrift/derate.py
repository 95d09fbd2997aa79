# ----------------------------------------------------------------------
# derate.py  Method C and the per-cell derate SDC
# ----------------------------------------------------------------------

import csv
import io
import math
import shutil
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import fit, mapping, pending, sta
from .characterisation import build, liberty, readback, study

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "derate_paths.tcl"
LOG    = "sta.log"

EDGES  = ("rise", "fall")
OTHER  = {"rise": "fall", "fall": "rise"}
DELAYS = {"cell_rise": "rise", "cell_fall": "fall"}
SIDES  = {"max": "late", "min": "early"}

INVERTER = "sd_inv"

# Entries whose fresh delay is at or below the larger of these set no ratio
FLOOR_NS    = 0.002
FLOOR_SHARE = 0.05

# A derate more pessimistic than this on an entry it covers is limited to
# the input slews where one ratio is safe on every entry
PESSIMISM_LIMIT = 2.0

# OpenSTA warns on reading a derate above this (warning 469)
STA_DERATE_LIMIT = 2.0

# Written to four decimals, late rounded up and early down, so that the
# rounding never makes a derate optimistic
DIGITS = 4

# Ratios closer than this are taken as equal. A ratio read back from a
# six-digit table can sit a unit in the last place above the four-decimal
# value it equals, and would otherwise round up a step or fail its own derate.
NOISE = 1e-9

# Test design: every input at the grid's third slew, every output loaded
# by four inverter inputs of the pair's fresh library
SLEW_INDEX  = 2
LOAD_INPUTS = 4

SECTIONS = ("read_sdc", "instances", "paths", "through", "slews")

# Rows of the list of unmet figures that this step owns
KEY      = "derate-sdc"
TOOL_ROW = f"{KEY}:slew-limit"


class DerateError(Exception):
    pass


# ----------------------------------------------------------------------
# Libraries and study figures
# ----------------------------------------------------------------------

def read_library(path):
    """Library name and every cell's timing tables."""
    try:
        return readback.timing_tables(path)
    except readback.ReadbackError as error:
        raise DerateError(str(error)) from None


def study_figure(path, cell, column):
    try:
        return study.read_figure(path, cell, column)
    except study.StudyError as error:
        raise DerateError(str(error)) from None


def cell_class(cell):
    return "shifter" if cell.level_shifter else "logic"


def matched(fresh, aged, where):
    """The aged library holds the fresh one's cells, arcs, senses and grids."""
    if list(aged) != list(fresh):
        raise DerateError(f"{where}: cells {list(aged)} differ from the fresh library's {list(fresh)}")
    for name, cell in fresh.items():
        if list(aged[name].arcs) != list(cell.arcs):
            raise DerateError(f"{where}: {name} arcs {list(aged[name].arcs)} differ from {list(cell.arcs)}")
        for pin, arc in cell.arcs.items():
            other = aged[name].arcs[pin]
            if other.sense != arc.sense:
                raise DerateError(f"{where}: {name} arc {pin} is {other.sense}, fresh {arc.sense}")
            for table, values in arc.tables.items():
                if (other.tables[table].index_1 != values.index_1
                        or other.tables[table].index_2 != values.index_2):
                    raise DerateError(f"{where}: {name} arc {pin} {table} is on another grid")


def inverter_derate(fresh_study, aged_study, column="tau_prop_ps", cell=INVERTER):
    """The inverter's study figure at an age over its value at t = 0, at one pair; d(t) for tau_prop."""
    fresh = study_figure(fresh_study, cell, column)
    aged = study_figure(aged_study, cell, column)
    if fresh <= 0:
        raise DerateError(f"{fresh_study}: {column} of {cell} is {fresh:g}, not positive")
    return aged / fresh


# ----------------------------------------------------------------------
# Method C against method A
# ----------------------------------------------------------------------

def method_c(corner, fresh, aged, factor, limits, fresh_power, aged_power, power_factor):
    """Every table entry and the study power of every cell, against method A.

    Tables are the fresh ones times d(t). The study power is the fresh one
    times the inverter's own power ratio, because a flat derate taken from
    the inverter scales each figure by the inverter's change of that figure.
    """
    entries = []
    for name, cell in fresh.items():
        for pin, arc in cell.arcs.items():
            for table in readback.TIMING_TABLES:
                before = arc.tables[table]
                after = aged[name].arcs[pin].tables[table].values
                for i, j in numpy.ndindex(after.shape):
                    reference = float(after[i, j])
                    entries.append(fit.Entry(name, corner, fit.KINDS[table], table, pin, before.index_1[i],
                                             before.index_2[j], float(before.values[i, j]) * factor, reference,
                                             limits.timing(reference)))
        entries.append(fit.Entry(name, corner, "power", "power", "", 0.0, 0.0, fresh_power[name] * power_factor,
                                 aged_power[name], limits.power_uw[cell_class(cell)]))
    return entries


def percent(entry):
    """Signed error in percent of method A's value."""
    if entry.reference == 0:
        return math.copysign(math.inf, entry.error) if entry.error else 0.0
    return 100 * entry.error / abs(entry.reference)


@dataclass(frozen=True)
class Summary:
    corner: str
    group: str
    kind: str
    count: int
    worst: fit.Entry
    largest: fit.Entry
    median_pct: float


def corner_line(corner, factor, summaries):
    """d(t) and method C's largest delay error and median of each class that the corner holds."""
    chosen = {summary.group: summary for summary in summaries
              if summary.corner == corner and summary.kind == "delay" and summary.group in ("logic", "shifter")}
    if not chosen:
        raise DerateError(f"{corner}: no delay summary of a cell class")
    groups = ", ".join(f"{group} largest {chosen[group].largest.error * 1e3:+7.1f} ps median "
                       f"{chosen[group].median_pct:+6.2f} %" for group in ("logic", "shifter") if group in chosen)
    return f"{corner:<8} d(t) {factor:.4f}  method C delay: {groups}"


def summarise(corner, entries, classes):
    """Worst entry and median error of each cell and each class, per kind."""
    names = list(classes) + list(dict.fromkeys(classes.values()))
    groups = {(name, kind): [] for name in names for kind in ("delay", "slew", "power")}
    for entry in entries:
        groups[(entry.part, entry.kind)].append(entry)
        groups[(classes[entry.part], entry.kind)].append(entry)
    summaries = []
    for (group, kind), chosen in groups.items():
        if not chosen:
            raise DerateError(f"{corner}: no {kind} entry of {group} was compared")
        summaries.append(Summary(corner, group, kind, len(chosen), fit.worst(chosen),
                                 largest(chosen, lambda entry: abs(entry.error)),
                                 statistics.median(percent(entry) for entry in chosen)))
    return summaries


# ----------------------------------------------------------------------
# Derate rule
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """One cell_rise or cell_fall entry, fresh and aged, in ns."""
    arc: str
    slew: float
    load: float
    fresh: float
    aged: float
    admitted: bool

    @property
    def ratio(self):
        return self.aged / self.fresh

    def where(self):
        return f"{self.arc} at {self.slew:g} ns and {self.load * 1e3:g} fF"


def input_edges(sense, output_edge):
    """Edges of the input under whose derate OpenSTA times an output edge."""
    if sense == "positive_unate":
        return (output_edge,)
    if sense == "negative_unate":
        return (OTHER[output_edge],)
    return EDGES


def edge_points(fresh, aged):
    """Every delay entry of one cell, under the input edge that OpenSTA derates it by."""
    points = {edge: [] for edge in EDGES}
    for pin, arc in fresh.arcs.items():
        for table, output_edge in DELAYS.items():
            before = arc.tables[table]
            after = aged.arcs[pin].tables[table].values
            floor = max(FLOOR_NS, FLOOR_SHARE * float(before.values.max()))
            for edge in input_edges(arc.sense, output_edge):
                for i, j in numpy.ndindex(after.shape):
                    value = float(before.values[i, j])
                    points[edge].append(Point(f"{pin} {table}", before.index_1[i], before.index_2[j], value,
                                              float(after[i, j]), value > floor))
    return points


def round_up(value):
    return math.ceil((value - NOISE) * 10 ** DIGITS) / 10 ** DIGITS


def round_down(value):
    return math.floor((value + NOISE) * 10 ** DIGITS) / 10 ** DIGITS


def ratios(points):
    """Largest aged-to-fresh ratio over the entries above the floor, and the least one limited to 0..1."""
    admitted = [point.ratio for point in points if point.admitted]
    if not admitted:
        return None
    return max(admitted), min(max(min(admitted), 0.0), 1.0)


def covers(point, late):
    """The late derate is at least the aged entry.

    Where the fresh entry is positive the ratios are compared within NOISE,
    because late * fresh can fall a unit in the last place short of the
    aged value whose ratio set late.
    """
    if point.fresh > 0:
        return point.ratio <= late + NOISE
    return late * point.fresh >= point.aged


def acceptable(points, late):
    """Safe on every entry and within PESSIMISM_LIMIT of method A on every entry above the floor."""
    return (all(covers(point, late) for point in points)
            and all(late <= PESSIMISM_LIMIT * point.ratio + NOISE for point in points if point.admitted))


def largest(items, key):
    """The item of largest key; the first of equals."""
    if not items:
        raise DerateError("nothing to choose from")
    chosen = items[0]
    for item in items[1:]:
        if key(item) > key(chosen):
            chosen = item
    return chosen


@dataclass(frozen=True)
class Derate:
    cell: str
    edge: str
    late: float
    early: float
    limit: object
    acceptable: bool
    admitted: int
    shortfall: Point
    excess: Point
    pessimism: Point
    factor: float

    @property
    def shortfall_ns(self):
        """Largest amount by which an aged entry exceeds the late derate, over every entry."""
        return self.shortfall.aged - self.late * self.shortfall.fresh

    @property
    def excess_ns(self):
        """Largest amount by which the early derate exceeds an aged entry, over every entry."""
        return self.early * self.excess.fresh - self.excess.aged

    @property
    def pessimism_ns(self):
        """Largest amount by which the late derate exceeds an aged entry it covers."""
        return self.late * self.pessimism.fresh - self.pessimism.aged


def derate(cell, edge, points):
    """Late and early derate of one cell and input edge, with the slew limit where one is needed.

    The largest prefix of the slew index in which the ratio over the entries
    above the floor is safe on every entry and within PESSIMISM_LIMIT of
    method A sets the derate and the limit. Where no prefix qualifies the
    ratio over the whole table is written and the derate is not acceptable.
    """
    if not points:
        raise DerateError(f"{cell}: no cell delay entry for the {edge} input edge")
    slews = sorted({point.slew for point in points})
    chosen = None
    for limit in reversed(slews):
        inside = [point for point in points if point.slew <= limit]
        found = ratios(inside)
        if found is not None and acceptable(inside, round_up(found[0])):
            chosen = (None if limit == slews[-1] else limit, inside, found, True)
            break
    if chosen is None:
        found = ratios(points)
        if found is None:
            raise DerateError(f"{cell} {edge}: no delay entry lies above the floor")
        chosen = (None, points, found, False)
    limit, inside, (late, early), fits = chosen
    late, early = round_up(late), round_down(early)
    covered = [point for point in inside if point.admitted]
    factor = max(late * point.fresh / point.aged if point.aged > 0 else math.inf for point in covered)
    return Derate(cell, edge, late, early, limit, fits, len(covered),
                  largest(points, lambda point: point.aged - late * point.fresh),
                  largest(points, lambda point: early * point.fresh - point.aged),
                  largest(covered, lambda point: late * point.fresh - point.aged), factor)


def cell_derates(fresh, aged):
    """Derates of every cell and input edge, in library order."""
    result = []
    for name, cell in fresh.items():
        points = edge_points(cell, aged[name])
        result += [derate(name, edge, points[edge]) for edge in EDGES]
    return result


# ----------------------------------------------------------------------
# SDC
# ----------------------------------------------------------------------

def sdc_text(corner, library, derates, commit):
    """Per-cell derates of one corner for the fresh library."""
    lines = [f"# Ageing derates of corner {corner} for the fresh library {library}, per cell and input edge.",
             "# Generated by sidrift.derate from method A's libraries; edit the generator, not this file.",
             f"# Generator commit {commit}.",
             "# OpenSTA applies a -rise or -fall cell delay derate by the arc's input edge."]
    for entry in derates:
        if entry.limit is not None:
            lines.append(f"# {entry.cell} {entry.edge} input: the derates hold for input slews up to "
                         f"{entry.limit:g} ns only. OpenSTA takes set_max_transition on designs, ports and "
                         f"clocks, not on cell pins.")
        elif not entry.acceptable:
            lines.append(f"# {entry.cell} {entry.edge} input: no input slew range holds a safe derate.")
    for entry in derates:
        target = f"[get_lib_cells {library}/{entry.cell}]"
        lines.append(f"set_timing_derate -late -cell_delay -{entry.edge} {entry.late:.{DIGITS}f} {target}")
        lines.append(f"set_timing_derate -early -cell_delay -{entry.edge} {entry.early:.{DIGITS}f} {target}")
    return "\n".join(lines) + "\n"


def flat_sdc_text(corner, factor, commit):
    """Method C's flat derate d(t) on every cell, late and early."""
    return "\n".join([
        f"# Method C at corner {corner}: every cell delay times the inverter's tau_prop ratio d(t).",
        "# Generated by sidrift.derate from method A's study figures; edit the generator, not this file.",
        f"# Generator commit {commit}.",
        f"set_timing_derate -late -cell_delay {factor:.6f}",
        f"set_timing_derate -early -cell_delay {factor:.6f}",
    ]) + "\n"


# ----------------------------------------------------------------------
# OpenSTA paths of the test design
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    edge: str
    delay: str
    arrival: float
    points: tuple

    @property
    def key(self):
        return (self.start, self.end, self.edge, self.delay)

    @property
    def label(self):
        return f"{self.start} to {self.end} {self.edge}" + (", shortest" if self.delay == "min" else "")


@dataclass
class Timing:
    instances: dict
    paths: dict
    through: dict
    slews: list
    warnings: list


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def parse_path(line):
    words = line.split()
    if len(words) < 7 or (len(words) - 5) % 2 or words[2] not in EDGES or words[3] not in SIDES:
        raise ValueError(line)
    points = tuple((words[k], number(words[k + 1])) for k in range(5, len(words), 2))
    if points[0][0] != words[0] or points[-1][0] != words[1]:
        raise ValueError(line)
    return TimedPath(words[0], words[1], words[2], words[3], number(words[4]), points)


def scan_log(text, where):
    """Parsed sections of one run; a missing section, an unparsed line or a message outside read_sdc fails."""
    failures = []
    found = sta.sections(text)
    for name in SECTIONS:
        if name not in found:
            failures.append(f"{name} section missing from the log")
    if "@@ done" not in text.splitlines():
        failures.append("the script did not reach its end")

    # Messages: on reading the SDC they are findings, anywhere else failures
    inside = False
    warnings = []
    for line in text.splitlines():
        if line.startswith("@@ begin read_sdc"):
            inside = True
        elif line.startswith("@@ end read_sdc"):
            inside = False
        elif sta.MESSAGE.search(line):
            (warnings if inside else failures).append(line.strip())
        elif inside and line.strip():
            failures.append(f"read_sdc section: unparsed line '{line.strip()}'")

    timing = Timing({}, {}, {}, [], warnings)
    for line in found.get("instances", []):
        words = line.split()
        if len(words) != 2:
            failures.append(f"instances section: unparsed line '{line.strip()}'")
            continue
        timing.instances[words[0]] = words[1]
    for name, table in (("paths", timing.paths), ("through", timing.through)):
        for line in found.get(name, []):
            try:
                path = parse_path(line)
            except ValueError:
                failures.append(f"{name} section: unparsed line '{line.strip()}'")
                continue
            if path.key in table:
                failures.append(f"{name} section: {path.label} ({path.delay}) twice")
            table[path.key] = path
    for line in found.get("slews", []):
        words = line.split()
        try:
            if len(words) != 5 or words[2] not in EDGES:
                raise ValueError(line)
            timing.slews.append((words[0], words[1], words[2], number(words[3]), number(words[4])))
        except ValueError:
            failures.append(f"slews section: unparsed line '{line.strip()}'")
    if "paths" in found and not timing.paths:
        failures.append("paths section holds no path")
    if failures:
        raise DerateError(f"{where}: " + "; ".join(failures[:5])
                          + (f" and {len(failures) - 5} more" if len(failures) > 5 else ""))
    return timing


def time_paths(liberty_path, netlist, top, folder, input_slew, output_load, sdc=None, through=(), limits=()):
    """Run the path script on one library, optionally with an SDC and paths to time through their pins."""
    folder = Path(folder)
    where = f"{folder.parent.name}/{folder.name}"
    tool = shutil.which("sta")
    if not tool:
        raise DerateError(f"{where}: sta is not on PATH")
    for path in (SCRIPT, liberty_path, netlist) + ((sdc,) if sdc else ()):
        if not Path(path).is_file():
            raise DerateError(f"{where}: {path} missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG).unlink(missing_ok=True)
    through_file = folder / "through.txt"
    through_file.write_text("".join(f"{path.start} {path.end} {path.edge} {path.delay} "
                                    + " ".join(pin for pin, _ in path.points[1:-1]) + "\n" for path in through))
    try:
        quoted = {name: sta._quoted(path, liberty_path) for name, path in
                  (("liberty_file", liberty_path), ("netlist_file", netlist), ("script", SCRIPT))}
        quoted["sdc_file"] = sta._quoted(sdc, liberty_path) if sdc else "{}"
        quoted["through_file"] = sta._quoted(through_file, liberty_path) if through else "{}"
    except sta.StaError as error:
        raise DerateError(str(error)) from None
    limits_text = " ".join(f"{cell} {edge} {limit!r}" for cell, edge, limit in limits)
    (folder / "run.tcl").write_text("\n".join([
        f"set liberty_file {quoted['liberty_file']}",
        f"set netlist_file {quoted['netlist_file']}",
        f"set top {top}",
        f"set input_slew {input_slew!r}",
        f"set output_load {output_load!r}",
        f"set sdc_file {quoted['sdc_file']}",
        f"set through_file {quoted['through_file']}",
        f"set slew_limits {{{limits_text}}}",
        f"source {quoted['script']}",
    ]) + "\n")
    result = subprocess.run([tool, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / LOG).write_text(result.stdout)
    if result.returncode != 0:
        messages = [line.strip() for line in result.stdout.splitlines() if sta.MESSAGE.search(line)]
        raise DerateError(f"{where}: sta exited with {result.returncode} "
                          f"({messages[0] if messages else 'no error line'}); see {folder / LOG}")
    timing = scan_log(result.stdout, f"{where} ({folder / LOG})")
    missing = [path.label for path in through if path.key not in timing.through]
    if missing:
        raise DerateError(f"{where}: no path {missing[0]} through the given pins")
    return timing


# ----------------------------------------------------------------------
# Path misses of the derate rule
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Miss:
    corner: str
    side: str
    cell: str
    path: TimedPath
    derated: float
    stage_ns: float

    @property
    def gap(self):
        """Derated arrival less aged arrival, in ns."""
        return self.derated - self.path.arrival

    @property
    def key(self):
        return f"{KEY}:{self.side}:{self.cell}/{self.corner}"


def stages(path, instances):
    """Instance, cell and delay of every cell stage on a path."""
    found = []
    for (pin, arrival), (next_pin, next_arrival) in zip(path.points, path.points[1:]):
        instance = pin.rpartition("/")[0]
        if instance and instance == next_pin.rpartition("/")[0]:
            if instance not in instances:
                raise DerateError(f"{path.label}: instance {instance} is not in the design")
            found.append((instance, instances[instance], next_arrival - arrival))
    return found


def stage_shortfalls(aged, derated, instances, side):
    """Each cell's summed stage shortfall of a derated path against the aged one through the same pins."""
    if [pin for pin, _ in aged.points] != [pin for pin, _ in derated.points]:
        raise DerateError(f"{aged.label}: the derated path does not pass the aged path's pins")
    shortfalls = {}
    for (_, cell, aged_delay), (_, _, derated_delay) in zip(stages(aged, instances), stages(derated, instances)):
        gap = aged_delay - derated_delay if side == "late" else derated_delay - aged_delay
        shortfalls[cell] = shortfalls.get(cell, 0.0) + gap
    if not shortfalls:
        raise DerateError(f"{aged.label}: no cell stage on the path")
    return shortfalls


def misses(corner, aged, derated):
    """Paths on which fresh plus the SDC is faster (late) or slower (early) than the aged library."""
    if set(aged.paths) != set(derated.paths):
        extra = sorted(set(aged.paths) ^ set(derated.paths))[0]
        raise DerateError(f"{corner}: path {extra} is timed in one run only")
    found = []
    for key, path in aged.paths.items():
        side = SIDES[path.delay]
        gap = derated.paths[key].arrival - path.arrival
        if (side == "late" and gap < 0) or (side == "early" and gap > 0):
            if key not in derated.through:
                raise DerateError(f"{corner}: {path.label} was not timed through the aged path's pins")
            shortfalls = stage_shortfalls(path, derated.through[key], aged.instances, side)
            cell = largest(list(shortfalls), shortfalls.get)
            found.append(Miss(corner, side, cell, path, derated.paths[key].arrival, shortfalls[cell]))
    return found


def miss_rows(found, totals):
    """One row of the list per side, cell and corner, naming its worst path."""
    groups = {}
    for miss in found:
        groups.setdefault(miss.key, []).append(miss)
    rows = {}
    for key, chosen in groups.items():
        worst = largest(chosen, lambda miss: abs(miss.gap))
        faster = "faster" if worst.side == "late" else "slower"
        rows[key] = (f"fresh plus the {worst.corner} SDC is {faster} than the aged library on {len(chosen)} of "
                     f"{totals[(worst.corner, worst.side)]} paths of the test ALU where {worst.cell} stages fall "
                     f"short most; worst {worst.path.label}, {worst.derated * 1e3:.1f} ps against "
                     f"{worst.path.arrival * 1e3:.1f} ps aged ({worst.gap * 1e3:+.1f} ps, "
                     f"{worst.cell} stages {worst.stage_ns * 1e3:.1f} ps short)")
    return rows


def rule_findings(corner, derates):
    """Rows for a derate that no slew range makes safe, and for a limit that OpenSTA cannot take."""
    found = {}
    for entry in derates:
        if not entry.acceptable:
            found[f"{KEY}:unsafe:{entry.cell}/{corner}/{entry.edge}"] = (
                f"no input slew range holds one {entry.edge} derate of {entry.cell} at {corner} that is safe on "
                f"every entry and within {PESSIMISM_LIMIT:g} times method A; the SDC carries the whole-table "
                f"ratio {entry.late:.{DIGITS}f}, {entry.shortfall_ns * 1e3:.1f} ps short at "
                f"{entry.shortfall.where()} and {entry.pessimism_ns * 1e3:.1f} ps pessimistic")
        if entry.limit is not None:
            found[TOOL_ROW] = ("tool: OpenSTA 3.1.0 refuses set_max_transition on a pin, a library pin, an "
                               "instance and a library cell (Error 100, unsupported object type), so the SDC "
                               "cannot limit a cell's input slew; the limit stands as a comment in the SDC and "
                               "sta/derate_paths.tcl checks every instance of the cell against it")
    return found


def check_listed(found, pending_path):
    """Every finding of this step stands on the list with this run's reason, and nothing else of it does."""
    try:
        listed = {":".join(parts): reason for _, parts, reason in pending.rows(pending_path) if parts[0] == KEY}
    except pending.PendingError as error:
        raise DerateError(str(error)) from None
    problems = []
    for key, reason in found.items():
        if key not in listed:
            problems.append(f"{key} is not in {pending_path}: {reason}")
        elif listed[key] != reason:
            problems.append(f"{key} in {pending_path} gives other figures; this run finds: {reason}")
    problems += [f"{key} stands in {pending_path}, but nothing is found; remove it"
                 for key in sorted(set(listed) - set(found))]
    return problems


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def entry_table(entries):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["corner", "cell", "kind", "table", "pin", "slew_ns", "load_pf", "method_c", "method_a",
                     "error", "unit", "error_pct", "share_of_bound"])
    for entry in entries:
        scale, unit = (1.0, "uW") if entry.kind == "power" else (1e3, "ps")
        writer.writerow([entry.point, entry.part, entry.kind, entry.table, entry.pin, f"{entry.slew:g}",
                         f"{entry.load:g}", f"{entry.predicted * scale:.4f}", f"{entry.reference * scale:.4f}",
                         f"{entry.error * scale:.4f}", unit, f"{percent(entry):.3f}", f"{entry.share:.4f}"])
    return text.getvalue()


def describe(entry):
    if entry.kind == "power":
        return (f"{entry.error:+.4f} uW ({percent(entry):+.2f} %), {entry.predicted:.4f} against "
                f"{entry.reference:.4f} uW")
    return (f"{entry.error * 1e3:+.1f} ps ({percent(entry):+.1f} %), {entry.pin} {entry.table} at "
            f"{entry.slew:g} ns and {entry.load * 1e3:g} fF, {entry.predicted * 1e3:.1f} against "
            f"{entry.reference * 1e3:.1f} ps")


def summary_table(summaries):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    fields = ["error", "error_pct", "share_of_bound", "cell", "pin", "table", "slew_ns", "load_pf", "method_c",
              "method_a"]
    writer.writerow(["corner", "group", "kind", "entries", "unit", "median_error_pct"]
                    + [f"worst_{name}" for name in fields] + [f"largest_{name}" for name in fields])
    for summary in summaries:
        scale, unit = (1.0, "uW") if summary.kind == "power" else (1e3, "ps")
        row = [summary.corner, summary.group, summary.kind, summary.count, unit, f"{summary.median_pct:.3f}"]
        for top in (summary.worst, summary.largest):
            row += [f"{top.error * scale:.4f}", f"{percent(top):.3f}", f"{top.share:.4f}", top.part, top.pin,
                    top.table, f"{top.slew:g}", f"{top.load:g}", f"{top.predicted * scale:.4f}",
                    f"{top.reference * scale:.4f}"]
        writer.writerow(row)
    return text.getvalue()


def derate_table(rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["corner", "cell", "input_edge", "late", "early", "slew_limit_ns", "acceptable", "entries",
                     "late_shortfall_ps", "shortfall_at", "early_excess_ps", "excess_at", "pessimism_ps",
                     "pessimism_at", "pessimism_factor"])
    for corner, entry in rows:
        writer.writerow([corner, entry.cell, entry.edge, f"{entry.late:.{DIGITS}f}", f"{entry.early:.{DIGITS}f}",
                         "" if entry.limit is None else f"{entry.limit:g}", "yes" if entry.acceptable else "no",
                         entry.admitted, f"{entry.shortfall_ns * 1e3:.2f}", entry.shortfall.where(),
                         f"{entry.excess_ns * 1e3:.2f}", entry.excess.where(), f"{entry.pessimism_ns * 1e3:.2f}",
                         entry.pessimism.where(), f"{entry.factor:.3f}"])
    return text.getvalue()


def path_table(rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["corner", "start", "end", "end_edge", "delay", "fresh_ps", "aged_ps", "sdc_ps", "flat_ps"])
    for corner, fresh, aged, derated, flat in rows:
        for key, path in aged.paths.items():
            writer.writerow([corner, *key, f"{fresh.paths[key].arrival * 1e3:.2f}", f"{path.arrival * 1e3:.2f}",
                             f"{derated.paths[key].arrival * 1e3:.2f}", f"{flat.paths[key].arrival * 1e3:.2f}"])
    return text.getvalue()


def extreme_gaps(aged, derated, side):
    """Most optimistic and most pessimistic gap of one run against the aged one, in ns, with their paths."""
    gaps = [((derated.paths[key].arrival - path.arrival) * (1 if side == "late" else -1), path)
            for key, path in aged.paths.items() if SIDES[path.delay] == side]
    if not gaps:
        raise DerateError(f"no {side} path was compared")
    low = largest(gaps, lambda item: -item[0])
    high = largest(gaps, lambda item: item[0])
    return low, high, sum(gap < 0 for gap, _ in gaps), len(gaps)


def report(factors, summaries, derates, timings, rows, slew, loads):
    lines = ["# Method C and the per-cell derate SDC", "",
             "Method C multiplies every fresh table by d(t), the inverter's tau_prop at the corner over its "
             "tau_prop at t = 0, and every fresh study power by the inverter's study power ratio p(t). Errors are "
             "method C less method A, over every entry of cell_rise, cell_fall, rise_transition and "
             "fall_transition and the study power, at every aged corner. The worst entry is the one with the "
             "largest share of the unseen-point bound, the largest the one with the largest error, and the "
             "median is of the signed error in percent. Method C gates nothing.", "",
             "| Corner | d(t) | p(t) |", "|---|---|---|"]
    lines += [f"| {corner} | {factor:.6f} | {power:.6f} |" for corner, (factor, power) in factors.items()]
    lines += ["", "| Corner | Cell or class | Kind | Entries | Median error (%) | Worst entry | Share of bound | "
              "Largest error |", "|---|---|---|---|---|---|---|---|"]
    for summary in summaries:
        lines.append(f"| {summary.corner} | {summary.group} | {summary.kind} | {summary.count} | "
                     f"{summary.median_pct:+.2f} | {summary.worst.part} {describe(summary.worst)} | "
                     f"{summary.worst.share:.2f} | {summary.largest.part} {describe(summary.largest)} |")

    lines += ["", "## Derates", "",
              "Late is the largest aged-to-fresh cell delay ratio over the entries above the larger of "
              f"{FLOOR_NS * 1e3:g} ps and {FLOOR_SHARE * 100:g} % of their table's largest entry, early the least "
              "one limited to 0..1, each under the input edge that OpenSTA derates it by. Where no ratio over the "
              f"whole table is safe on every entry and within a factor of {PESSIMISM_LIMIT:g} of method A, the "
              "derate holds up to the slew limit. Shortfall is the largest amount by which an aged entry exceeds "
              "the late derate, over every entry; excess the largest by which the early derate exceeds one.", "",
              "| Corner | Cell | Input edge | Late | Early | Slew limit (ns) | Late shortfall (ps) | "
              "Early excess (ps) | Pessimism (ps) | Pessimism factor |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, entry in derates:
        limit = "none" if entry.limit is None else f"{entry.limit:g}"
        if not entry.acceptable:
            limit = "no safe range"
        lines.append(f"| {corner} | {entry.cell} | {entry.edge} | {entry.late:.{DIGITS}f} | "
                     f"{entry.early:.{DIGITS}f} | {limit} | {entry.shortfall_ns * 1e3:.1f} at "
                     f"{entry.shortfall.where()} | {entry.excess_ns * 1e3:.1f} at {entry.excess.where()} | "
                     f"{entry.pessimism_ns * 1e3:.1f} | {entry.factor:.2f} |")

    lines += ["", "## Paths of the test ALU", "",
              f"Every input at {slew:g} ns, every output loaded with four sd_inv inputs of the pair's fresh "
              f"library ({', '.join(f'{pair} {load * 1e3:.3f} fF' for pair, load in loads.items())}), as mapped "
              "onto that library by Yosys. A late miss is a path "
              "whose longest arrival with the fresh library and the SDC is shorter than with the aged library, an "
              "early miss one whose shortest arrival is longer. Gaps are the SDC's arrival less the aged one, "
              "signed so that a negative gap is optimistic.", "",
              "| Corner | SDC | Late misses | Worst late gap (ps) | Largest late pessimism (ps) | Early misses | "
              "Worst early gap (ps) |", "|---|---|---|---|---|---|---|"]
    for corner, _, aged, derated, flat in timings:
        for name, run in (("per cell", derated), ("flat", flat)):
            (low, path), (high, _), count, total = extreme_gaps(aged, run, "late")
            (early_low, early_path), _, early_count, early_total = extreme_gaps(aged, run, "early")
            lines.append(f"| {corner} | {name} | {count} of {total} | {low * 1e3:+.1f} ({path.label}) | "
                         f"{high * 1e3:+.1f} | {early_count} of {early_total} | {early_low * 1e3:+.1f} "
                         f"({early_path.label}) |")
    lines += ["", "## Findings on the list of unmet figures", ""]
    lines += [f"- {key}: {reason}" for key, reason in sorted(rows.items())] or ["- none"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------

def run(mission, limits, out, workers, pending_path):
    """Method C, both SDCs of every corner and the test ALU's paths; fails when the list disagrees."""
    out = Path(out)
    folder = out / "derate"
    commit = liberty.generator_commit()
    factors, entries, summaries, derate_rows, sdcs, findings = {}, [], [], [], {}, {}
    designs = {}
    for pair in mission.pairs:
        fresh_name = fit.fresh_corner(mission, pair)
        fresh_path = out / "lib" / f"sidrift_{fresh_name}.lib"
        library, fresh = read_library(fresh_path)
        classes = {name: cell_class(cell) for name, cell in fresh.items()}
        fresh_study = out / "results" / "study" / f"{fresh_name}.csv"
        fresh_power = {name: study_figure(fresh_study, name, "power_uw") for name in fresh}
        netlist = out / "map" / f"sidrift_{fresh_name}" / f"{mapping.TOP}_mapped.v"
        if not netlist.is_file():
            raise DerateError(f"{netlist}: mapped test design missing; run make map first")
        if "A" not in fresh[INVERTER].capacitance:
            raise DerateError(f"{fresh_path}: {INVERTER}/A has no capacitance")
        load = LOAD_INPUTS * fresh[INVERTER].capacitance["A"]
        designs[pair.name] = (fresh_name, fresh_path, netlist, load)

        for corner in (corner for corner in mission.corners if corner.pair == pair):
            aged_path = out / "lib" / f"sidrift_{corner.name}.lib"
            _, aged = read_library(aged_path)
            matched(fresh, aged, aged_path)
            aged_study = out / "results" / "study" / f"{corner.name}.csv"
            factor = inverter_derate(fresh_study, aged_study)
            power_factor = inverter_derate(fresh_study, aged_study, "power_uw")
            derates = cell_derates(fresh, aged)

            # At t = 0 both methods return the fresh tables exactly
            if corner.time.seconds == 0:
                if (factor != 1.0 or power_factor != 1.0
                        or any(entry.late != 1.0 or entry.early != 1.0 for entry in derates)):
                    raise DerateError(f"{corner.name}: d(t) or a derate at t = 0 is not exactly 1")
            else:
                factors[corner.name] = (factor, power_factor)
                aged_power = {name: study_figure(aged_study, name, "power_uw") for name in fresh}
                found = method_c(corner.name, fresh, aged, factor, limits, fresh_power, aged_power, power_factor)
                entries += found
                summaries += summarise(corner.name, found, classes)
                derate_rows += [(corner.name, entry) for entry in derates]

            sdc = out / "sdc" / f"sidrift_{corner.name}.sdc"
            flat = out / "sdc" / f"sidrift_{corner.name}_flat.sdc"
            build.write_file(sdc, sdc_text(corner.name, library, derates, commit))
            build.write_file(flat, flat_sdc_text(corner.name, factor, commit))
            limits_of = [(entry.cell, entry.edge, entry.limit) for entry in derates if entry.limit is not None]
            large = [f"{entry.cell} -{tag} -{entry.edge} {value:.{DIGITS}f}" for entry in derates
                     for tag, value in (("late", entry.late), ("early", entry.early)) if value > STA_DERATE_LIMIT]
            sdcs[corner.name] = (corner, sdc, flat, aged_path, limits_of, large, factor)
            findings.update(rule_findings(corner.name, derates))

    # OpenSTA runs, one job per corner
    slew = mission.slews_ns[SLEW_INDEX]

    def timing(pair, tag, library_path, **options):
        _, _, netlist, load = designs[pair]
        return time_paths(library_path, netlist, mapping.TOP, folder / "sta" / tag, slew, load, **options)

    # The fresh library alone, once per pair; at t = 0 it is also the aged one
    fresh_runs = dict(zip(designs, workers.map(
        [lambda _, pair=pair: timing(pair, f"{designs[pair][0]}/fresh", designs[pair][1]) for pair in designs],
        list(designs), "sta")))

    def job(name):
        corner, sdc, flat, aged_path, limits_of, _, _ = sdcs[name]
        pair = corner.pair.name
        fresh = fresh_runs[pair]
        if corner.time.seconds == 0:
            aged, through = fresh, []
        else:
            aged = timing(pair, f"{name}/aged", aged_path)
            through = list(aged.paths.values())
        derated = timing(pair, f"{name}/sdc", designs[pair][1], sdc=sdc, through=through, limits=limits_of)
        flat_run = timing(pair, f"{name}/flat", designs[pair][1], sdc=flat)
        return corner, fresh, aged, derated, flat_run

    names = list(sdcs)
    results = workers.map([lambda _, name=name: job(name) for name in names], names, "sta")
    timings = []
    found = []
    totals = {}
    for corner, fresh, aged, derated, flat_run in results:
        if corner.time.seconds == 0:
            for run_ in (derated, flat_run):
                if run_.warnings or any(run_.paths[key].arrival != path.arrival for key, path in fresh.paths.items()):
                    raise DerateError(f"{corner.name}: the t = 0 SDC gives a warning or a path that differs from "
                                      f"the fresh library")
            continue
        timings.append((corner.name, fresh, aged, derated, flat_run))
        for side in ("late", "early"):
            totals[(corner.name, side)] = sum(SIDES[path.delay] == side for path in aged.paths.values())
        found += misses(corner.name, aged, derated)
        _, _, _, _, _, large, factor = sdcs[corner.name]
        for tag, run_, values in (("", derated, large), ("_flat", flat_run, [f"{factor:.6f}"] * (factor > 2))):
            if run_.warnings:
                above = (f"; the derates above {STA_DERATE_LIMIT:g} are {', '.join(values)}, each the rule's "
                         f"ratio, written as it is because a cap would be optimistic" if values else "")
                findings[f"{KEY}:read:sidrift_{corner.name}{tag}"] = (
                    f"OpenSTA 3.1.0 gives {len(run_.warnings)} warning{'s' if len(run_.warnings) > 1 else ''} on "
                    f"reading sidrift_{corner.name}{tag}.sdc, "
                    f"the first '{run_.warnings[0]}'{above}")
        for pin, cell, edge, value, limit in derated.slews:
            if value > limit:
                findings[f"{KEY}:slew:{cell}/{corner.name}/{edge}"] = (
                    f"{pin} sees a {value:g} ns {edge} input slew at {corner.name}, above the {limit:g} ns up to "
                    f"which the {cell} {edge} derate holds")
    findings.update(miss_rows(found, totals))

    # Files and report
    build.write_file(folder / "method_c.csv", entry_table(entries))
    build.write_file(folder / "method_c_summary.csv", summary_table(summaries))
    build.write_file(folder / "derates.csv", derate_table(derate_rows))
    build.write_file(folder / "paths.csv", path_table(timings))
    text = report(factors, summaries, derate_rows, timings, findings, slew,
                  {pair: design[3] for pair, design in designs.items()})
    build.write_file(folder / "report.md", text)
    return factors, summaries, derate_rows, timings, findings
