# ----------------------------------------------------------------------
# edge.py  Input edge of the tables: sd_inv's own fixed point
# ----------------------------------------------------------------------

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import characterise, spice
from .refine import TIMING_TABLES

EDGES    = ("rise", "fall")
DRIVER   = "sd_inv"

# Shares of the swing at which an output edge is measured; the tail cuts
# tried come from the same list
SHARES   = (0.001, 0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5,
            0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.97, 0.98, 0.99, 0.995, 0.998, 0.999)

# Fixed point: rounds, the shape's move that stops them as a share of the
# slew, and how close the loaded output slew must come to the slew
ROUNDS          = 10
SHAPE_MOVE      = 0.005
SLEW_MATCH      = 1e-3
LOAD_STEPS      = 20
FIRST_LOAD_PF   = 0.05

# Tail cuts, each against the longest one on sd_inv's whole grid. The
# study runs at a 1 ps step limit, because the tables' 5 ps limit alone
# moves sd_inv's transitions by up to 0.3 ps, three times the cut's limit.
REFERENCE_CUT   = 0.001
CUTS            = (0.02, 0.01, 0.005, 0.002)
CUT_SHARE       = 1e-3
CUT_FLOOR_NS    = 1e-4
CUT_MAXSTEP     = 1e-12

# Time after the driving edge for the output's tail, in slews, and a floor
TAIL_SLEWS      = 12
TAIL_FLOOR_NS   = 0.3

# Rows are written to this many digits, and a row's 20 to 80 % span must
# be 1 to this tolerance
DIGITS          = 6
SPAN_TOLERANCE  = 1e-4

# A table row at a slew must lie this close to it, in ns
SLEW_TOLERANCE  = 1e-9


class EdgeError(Exception):
    pass


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class InputEdge:
    """Input edge of one pair: time against share of the swing, a row per slew and edge.

    Each row is normalised, with the slew trip points 1 apart and the input
    trip point at 0; a falling row gives the share of the swing travelled.
    """
    pair: str
    vddl: float
    shares: tuple
    slews: tuple
    rows: dict
    thresholds: tuple

    def row(self, edge, slew_ns):
        """The row of the nearest slew, the first of equals, as sign-off takes it."""
        if edge not in self.rows:
            raise EdgeError(f"edge {edge!r} is not rise or fall")
        index = int(numpy.argmin(numpy.abs(numpy.array(self.slews) - slew_ns)))
        return numpy.array(self.rows[edge][index])

    def times(self, edge, slew_ns, derate=1.0):
        """Time of every share from the edge's start, in ns, with its slew trip points slew times derate apart."""
        if not slew_ns > 0:
            raise EdgeError(f"slew {slew_ns!r} ns is not positive")
        row = self.row(edge, slew_ns)
        lower, upper = self.thresholds
        span = numpy.interp(upper, self.shares, row) - numpy.interp(lower, self.shares, row)
        return (row - row[0]) * slew_ns * derate / span

    def duration(self, slew_ns, derate=1.0):
        """Length of the longer edge at a slew, in ns."""
        return max(self.times(edge, slew_ns, derate)[-1] for edge in EDGES)

    def points(self, edge, slew_ns, start_ns, low, high, derate=1.0):
        """(time in s, volts) of one edge from start_ns, rising from low or falling from high."""
        shares = numpy.array(self.shares)
        volts = low + shares * (high - low) if edge == "rise" else high - shares * (high - low)
        times = (start_ns + self.times(edge, slew_ns, derate)) * 1e-9
        return list(zip(times.tolist(), volts.tolist()))


def check_rows(shares, slews, rows, thresholds, where):
    """Shares from 0 to 1, slews rising, every row rising with its trip points 1 apart."""
    if len(shares) < 3 or shares[0] != 0 or shares[-1] != 1 or any(b <= a for a, b in zip(shares, shares[1:])):
        raise EdgeError(f"{where}: shares must rise from 0 to 1")
    if not slews or any(not slew > 0 for slew in slews) or any(b <= a for a, b in zip(slews, slews[1:])):
        raise EdgeError(f"{where}: slews must be positive and rise")
    lower, upper = thresholds
    for edge in EDGES:
        table = rows.get(edge)
        if not isinstance(table, (list, tuple)) or len(table) != len(slews):
            raise EdgeError(f"{where}: {edge} needs one row per slew ({len(slews)})")
        for slew, row in zip(slews, table):
            if len(row) != len(shares) or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                  for value in row):
                raise EdgeError(f"{where}: {edge} row at {slew:g} ns needs {len(shares)} finite times")
            if any(b <= a for a, b in zip(row, row[1:])):
                raise EdgeError(f"{where}: {edge} row at {slew:g} ns does not rise")
            span = numpy.interp(upper, shares, row) - numpy.interp(lower, shares, row)
            if abs(span - 1) > SPAN_TOLERANCE:
                raise EdgeError(f"{where}: {edge} row at {slew:g} ns spans {span:.6f} between its slew trip "
                                f"points, not 1")


def read(path, thresholds):
    """Every pair's table of a generated edge file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise EdgeError(f"{path}: unreadable ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise EdgeError(f"{path}: not TOML ({error})") from None
    entries = data.get("pair")
    if not isinstance(entries, list) or not entries:
        raise EdgeError(f"{path}: no [[pair]] table")
    found = {}
    for entry in entries:
        try:
            name, vddl = str(entry["name"]), float(entry["vddl"])
            shares = tuple(float(value) for value in entry["shares"])
            slews = tuple(float(value) for value in entry["slew_ns"])
            rows = {edge: tuple(tuple(value for value in row) for row in entry[edge]) for edge in EDGES}
        except (KeyError, TypeError, ValueError) as error:
            raise EdgeError(f"{path}: pair table lacks or garbles {error}") from None
        check_rows(shares, slews, rows, thresholds, f"{path}: pair {name}")
        if name in found:
            raise EdgeError(f"{path}: pair {name} appears twice")
        found[name] = InputEdge(name, vddl, shares, slews, rows, thresholds)
    return found


def covering(edges, pair, slews, where):
    """The pair's table, which must hold a row at every slew of a grid."""
    table = edges.get(pair.name)
    if table is None:
        raise EdgeError(f"{where}: the input edge has no table for pair {pair.name}")
    if abs(table.vddl - pair.vddl) > 1e-9:
        raise EdgeError(f"{where}: the input edge of pair {pair.name} was made at VDDL {table.vddl:g} V, "
                        f"not {pair.vddl:g} V")
    for slew in slews:
        if min(abs(slew - row) for row in table.slews) > SLEW_TOLERANCE:
            raise EdgeError(f"{where}: the input edge of pair {pair.name} has no row at {slew:g} ns")
    return table


# ----------------------------------------------------------------------
# Fixed point of sd_inv
# ----------------------------------------------------------------------

def cut_row(shape, cut):
    """A measured shape at SHARES, cut at cut and 1 - cut and continued straight to 0 and 1."""
    shares = numpy.array(SHARES)
    keep = (shares >= cut - 1e-12) & (shares <= 1 - cut + 1e-12)
    kept, times = shares[keep], numpy.asarray(shape)[keep]
    first = times[0] - kept[0] * (times[1] - times[0]) / (kept[1] - kept[0])
    last = times[-1] + (1 - kept[-1]) * (times[-1] - times[-2]) / (kept[-1] - kept[-2])
    return [0.0, *kept.tolist(), 1.0], [first, *times.tolist(), last]


def ramp_shape(thresholds):
    lower, upper = thresholds
    return numpy.array([(share - 0.5) / (upper - lower) for share in SHARES])


def normalised(times, thresholds, middle=0.5):
    """Measured crossing times at SHARES, with the slew trip points 1 apart and the middle at 0."""
    times = numpy.asarray(times)
    lower, upper = (numpy.interp(mark, SHARES, times) for mark in thresholds)
    return (times - numpy.interp(middle, SHARES, times)) / (upper - lower)


def table_of(pair, shapes, slews, cut, thresholds):
    """An InputEdge from measured shapes by slew and edge, cut at cut."""
    rows = {edge: [] for edge in EDGES}
    for slew in slews:
        for edge in EDGES:
            shares, row = cut_row(shapes[slew][edge], cut)
            rows[edge].append(tuple(row))
    return InputEdge(pair.name, pair.vddl, tuple(shares), tuple(slews), {edge: tuple(rows[edge]) for edge in EDGES},
                     thresholds)


@dataclass(frozen=True)
class Output:
    slew_ns: float
    shape: numpy.ndarray


def _output(driver, conditions, slew_ns, load_pf, output_edge, shape, folder):
    """sd_inv driven by a normalised shape at a slew, its output measured at every share."""
    cell, netlist_path = driver
    vin = conditions.rail(cell.input_supply)
    lower, upper = conditions.thresholds.slew_lower, conditions.thresholds.slew_upper
    input_edge = "fall" if output_edge == "rise" else "rise"
    shares, row = cut_row(shape, REFERENCE_CUT)
    table = InputEdge("", vin, tuple(shares), (slew_ns,), {input_edge: (tuple(row),), output_edge: (tuple(row),)},
                      (lower, upper))
    points = table.points(input_edge, slew_ns, 0.05, 0.0, vin, conditions.thresholds.slew_derate)
    stop = points[-1][0] + max(TAIL_SLEWS * slew_ns, TAIL_FLOOR_NS) * 1e-9
    vout = conditions.rail(cell.output_supply)
    measures = []
    for index, share in enumerate(SHARES):
        level = share * vout if output_edge == "rise" else (1 - share) * vout
        measures.append(f"meas tran t{index:02d} when v({cell.outputs[0].lower()})={level:.9g} {output_edge}=1")
    lines = [
        f"* sidrift input edge {DRIVER} at {conditions.corner}",
        spice.models(conditions.kit, conditions.section) if not conditions.models else conditions.models,
        f".include {netlist_path}",
        f".temp {conditions.temperature_c}",
        ".options reltol=1e-3 method=gear",
        *(f"V{port} {port.lower()} 0 {conditions.rail(port):g}" for port in cell.supplies),
        f"V{cell.inputs[0]} {cell.inputs[0].lower()} 0 PWL({spice.pwl(points)})",
        f"XDUT {' '.join(port.lower() for port in cell.ports)} {cell.name}",
        f"CLOAD {cell.outputs[0].lower()} 0 {load_pf * 1e-12:.6e}",
        ".control",
        f"tran 1e-12 {stop:.6e} 0 {min(5e-12, slew_ns * 1e-9 / 20):.3e}",
        *measures,
        "echo \"@@edge " + " ".join(f"$&t{index:02d}" for index in range(len(SHARES))) + "\"",
        ".endc",
        ".end",
    ]
    output = spice.run("\n".join(lines) + "\n", folder, f"edge_{conditions.corner}")
    rows = spice.tagged(output, "@@edge")
    try:
        times = [float(word) for word in rows[0]]
    except (IndexError, ValueError):
        raise EdgeError(f"{DRIVER} at {conditions.corner}, slew {slew_ns:g} ns, load {load_pf:g} pF: a crossing "
                        f"was not measured; ngspice said {spice.errors(output)[:2]}") from None
    if len(times) != len(SHARES) or not all(math.isfinite(time) for time in times):
        raise EdgeError(f"{DRIVER} at {conditions.corner}, slew {slew_ns:g} ns: {len(times)} crossings read")
    times = numpy.array(times)
    slew = (numpy.interp(upper, SHARES, times) - numpy.interp(lower, SHARES, times)) * 1e9
    return Output(slew / conditions.thresholds.slew_derate, normalised(times, (lower, upper),
                                                                       conditions.thresholds.input))


def matched(driver, conditions, slew_ns, output_edge, shape, folder):
    """The output at the load that makes its slew equal the slew; None when no load is light enough."""
    bare = _output(driver, conditions, slew_ns, 0.0, output_edge, shape, folder)
    if bare.slew_ns >= slew_ns:
        return None
    before, load = (0.0, bare), FIRST_LOAD_PF * slew_ns
    for _ in range(LOAD_STEPS):
        found = _output(driver, conditions, slew_ns, load, output_edge, shape, folder)
        if abs(found.slew_ns - slew_ns) <= SLEW_MATCH * slew_ns:
            return load, found
        last_load, last = before
        step = (slew_ns - found.slew_ns) * (load - last_load) / (found.slew_ns - last.slew_ns)
        before, load = (load, found), max(load + step, 0.3 * load)
    raise EdgeError(f"{DRIVER} at {conditions.corner}: no load gives an output slew of {slew_ns:g} ns "
                    f"in {LOAD_STEPS} steps")


def fixed_point(driver, conditions, slew_ns, folder, rounds=ROUNDS):
    """Normalised rise and fall shapes that sd_inv hands on at a slew, and the loads; None without one."""
    thresholds = (conditions.thresholds.slew_lower, conditions.thresholds.slew_upper)
    shapes = {edge: ramp_shape(thresholds) for edge in EDGES}
    for _ in range(rounds):
        found, loads = {}, {}
        for edge in EDGES:
            result = matched(driver, conditions, slew_ns, edge, shapes["fall" if edge == "rise" else "rise"], folder)
            if result is None:
                return None
            loads[edge], found[edge] = result[0], result[1].shape
        move = max(float(numpy.max(numpy.abs(found[edge] - shapes[edge]))) for edge in EDGES)
        shapes = found
        if move < SHAPE_MOVE:
            return shapes, loads
    raise EdgeError(f"{DRIVER} at {conditions.corner}: the edge at {slew_ns:g} ns has not converged in "
                    f"{rounds} rounds")


def fill_gaps(found, slews, where):
    """Slews without a fixed point take the shape of the least slew that has one."""
    having = [slew for slew in slews if found.get(slew) is not None]
    if not having:
        raise EdgeError(f"{where}: no slew has a fixed point")
    least = having[0]
    return {slew: found[slew] if found.get(slew) is not None else found[least] for slew in slews}, \
        {slew: slew if found.get(slew) is not None else least for slew in slews}


# ----------------------------------------------------------------------
# Generated file
# ----------------------------------------------------------------------

def _numbers(values):
    return "[" + ", ".join(f"{value:.{DIGITS}g}" for value in values) + "]"


def text(tables, sources, loads, cut, generator):
    """The edge file: a table per pair, the slew whose fixed point gives each row, and its loads."""
    lines = ["# " + "-" * 70, "# edge.toml  Input edge of every own-cell table, generated", "# " + "-" * 70, "",
             f"# Generated by {generator}; do not edit.",
             "# Each row is sd_inv's own output edge at its pair and t = 0, loaded so",
             "# that its slew equals the row's, normalised to 1 between the slew trip",
             "# points and to 0 at the input trip point. A falling row gives the share",
             "# of the swing travelled. Tails are cut at the shares below and continue",
             "# straight to the rails.", "",
             f"cut = {cut:g}", ""]
    for name, table in tables.items():
        lines += ["[[pair]]", f"name    = \"{name}\"", f"vddl    = {table.vddl:g}",
                  f"slew_ns = {_numbers(table.slews)}",
                  f"source_slew_ns = {_numbers([sources[name][slew] for slew in table.slews])}",
                  f"rise_load_pf   = {_numbers([loads[name][slew]['rise'] for slew in table.slews])}",
                  f"fall_load_pf   = {_numbers([loads[name][slew]['fall'] for slew in table.slews])}",
                  f"shares  = {_numbers(table.shares)}"]
        for edge in EDGES:
            lines.append(f"{edge} = [")
            lines += [f"    {_numbers(row)}," for row in table.rows[edge]]
            lines.append("]")
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class CutMove:
    """Largest move of sd_inv's timing entries with the tails cut at one share, against the reference cut."""
    pair: str
    cut: float
    table: str
    slew_ns: float
    load_pf: float
    reference_ns: float
    moved_ns: float

    @property
    def share(self):
        """The move as a share of its limit, the larger of CUT_SHARE of the entry and CUT_FLOOR_NS."""
        return abs(self.moved_ns - self.reference_ns) / max(CUT_SHARE * abs(self.reference_ns), CUT_FLOOR_NS)


def largest_move(pair, cut, reference, moved, slews, loads):
    """The entry of largest share between two sd_inv models; the first of equals."""
    found = None
    for table in TIMING_TABLES:
        before = numpy.asarray(reference.arcs[reference.inputs[0]].tables[table])
        after = numpy.asarray(moved.arcs[moved.inputs[0]].tables[table])
        for (i, j), value in numpy.ndenumerate(before):
            item = CutMove(pair, cut, table, slews[i], loads[j], float(value), float(after[i, j]))
            if found is None or item.share > found.share:
                found = item
    return found


def chosen_cut(moves):
    """The largest cut whose every pair keeps sd_inv's entries within the limit."""
    passing = [cut for cut in CUTS if all(move.share <= 1 for move in moves if move.cut == cut)]
    if not passing:
        worst = [max((move for move in moves if move.cut == cut), key=lambda move: move.share) for cut in CUTS]
        raise EdgeError(f"no tail cut keeps {DRIVER}'s entries within {CUT_SHARE * 100:g} % or "
                        f"{CUT_FLOOR_NS * 1e3:g} ps of the cut at {REFERENCE_CUT:g}: "
                        + "; ".join(f"cut {move.cut:g} moves {move.pair} {move.table} at {move.slew_ns:g} ns, "
                                    f"{move.load_pf:g} pF by {(move.moved_ns - move.reference_ns) * 1e3:+.4f} ps "
                                    f"({move.share:.2f} of the limit)" for move in worst))
    return max(passing)


def generate(driver, function, pairs, slews, own_slews, loads, settle_ns, workers):
    """Fixed-point shapes of every pair at every slew, the tail cut chosen on sd_inv's grid, and the tables.

    pairs maps a pair to the conditions of its t = 0 corner; slews are every
    cell's, and own_slews, loads and settle_ns are sd_inv's own grid.
    """
    cell, netlist_path = driver
    jobs = [(pair, slew) for pair in pairs for slew in slews]
    found = workers.map([lambda folder, pair=pair, slew=slew: fixed_point(driver, pairs[pair], slew, folder)
                         for pair, slew in jobs], [f"{pair.name} {slew:g} ns" for pair, slew in jobs], "edge")
    shapes, sources, loads_found = {}, {}, {}
    for pair in pairs:
        points = {slew: result for (owner, slew), result in zip(jobs, found) if owner == pair}
        filled, sources[pair.name] = fill_gaps({slew: result and result[0] for slew, result in points.items()},
                                               slews, f"pair {pair.name}")
        shapes[pair.name] = filled
        loads_found[pair.name] = {slew: points[sources[pair.name][slew]][1] for slew in slews}

    # Tails: sd_inv's whole grid at every cut against the longest
    thresholds = {pair.name: (conditions.thresholds.slew_lower, conditions.thresholds.slew_upper)
                  for pair, conditions in pairs.items()}
    cuts = (REFERENCE_CUT,) + CUTS
    runs = [(pair, cut) for pair in pairs for cut in cuts]
    models = workers.map([lambda folder, pair=pair, cut=cut: characterise.characterise(
                              cell, function, netlist_path,
                              dataclasses.replace(pairs[pair], edge=table_of(pair, shapes[pair.name], slews, cut,
                                                                             thresholds[pair.name])),
                              own_slews, loads, settle_ns, folder, maxstep=CUT_MAXSTEP)
                          for pair, cut in runs], [f"{DRIVER} {pair.name} cut {cut:g}" for pair, cut in runs],
                         "edge cuts")
    by_run = dict(zip(runs, models))
    moves = [largest_move(pair.name, cut, by_run[(pair, REFERENCE_CUT)], by_run[(pair, cut)], own_slews, loads)
             for pair, cut in runs if cut != REFERENCE_CUT]
    cut = chosen_cut(moves)
    tables = {pair.name: table_of(pair, shapes[pair.name], slews, cut, thresholds[pair.name]) for pair in pairs}
    return tables, sources, loads_found, cut, moves
