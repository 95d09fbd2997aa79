# ----------------------------------------------------------------------
# study.py  Direct runs and every estimate of each path
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from .. import derate, fit
from ..characterisation import build, characterise, liberty, study
from .chain import (EDGES, INVERTER, LOAD_INPUTS, SLEW_INDEX, PathError, chain, corner_of, shifters, stresses,
                    write_netlists)
from .crossing import mission_grid, time_grid
from .direct import direct
from .gate import compare
from .timing import CELL_SUM_RANGE, check_cell_sum, check_hand_sum, time_library

ESTIMATES = {
    "spice":      "Direct SPICE",
    "method_a":   "Method A STA",
    "method_b":   "Method B STA",
    "method_c":   "Method C",
    "derate_sdc": "Derate SDC",
}
GATED = ("method_a", "method_b")

# The direct runs' d(t) of the inverter against the study table's, in ns;
# the table is written to 0.01 ps
STUDY_NS = 2e-5


@dataclass
class PathResult:
    """Every estimate of one path, by estimate and time label: output edge to delay in ns."""
    pair: object
    path: str
    delays: dict = field(default_factory=dict)
    missing: dict = field(default_factory=dict)
    direct: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.pair.name}_{self.path}"


@dataclass
class Study:
    """The paths of one run, the gate's comparisons and the figures of each check."""
    mission: object
    times: list
    pairs: list
    grid: bool
    ci: bool
    bound_pct: float
    slew: float
    folder: str = "path"
    load_inputs: int = LOAD_INPUTS
    cell_sum: tuple = CELL_SUM_RANGE
    loads: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    comparisons: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    hand_sums: list = field(default_factory=list)
    cell_sums: list = field(default_factory=list)
    study_taus: list = field(default_factory=list)
    sdc_warnings: dict = field(default_factory=dict)

    @property
    def zero(self):
        return next(time for time in self.times if time.seconds == 0)


def mean(delays):
    return (delays["rise"] + delays["fall"]) / 2


def normalised(result, estimate, times):
    """Normalised delay of one estimate at each time it holds, over its own value at t = 0."""
    values = result.delays.get(estimate, {})
    fresh = [time for time in times if time.seconds == 0]
    if not fresh or fresh[0].label not in values:
        raise PathError(f"{result.name}: {ESTIMATES.get(estimate, estimate)} has no value at t = 0")
    zero = mean(values[fresh[0].label])
    if not zero > 0:
        raise PathError(f"{result.name}: {ESTIMATES.get(estimate, estimate)} at t = 0 is {zero!r} ns, "
                        f"not positive")
    return {time.label: mean(values[time.label]) / zero for time in times if time.label in values}


def inverter_point(library, mission, conditions, netlist_path, folder):
    """tau_prop of the inverter at the study's reference point, in ns.

    The grid's last load is simulated too, so the reference point's window is
    the one that method A gives it.
    """
    loads = mission.loads_pf[INVERTER]
    centre = study.centre(loads)
    chosen = [centre] if centre == loads[-1] else [centre, loads[-1]]
    model = characterise.characterise(library.cells[INVERTER], library.functions[INVERTER], netlist_path, conditions,
                                      [study.centre(mission.slews_ns)], chosen, mission.settle_ns, folder)
    arc = model.arcs[model.inputs[0]]
    return (float(arc.tables["cell_rise"][0, 0]) + float(arc.tables["cell_fall"][0, 0])) / 2


def fit_left_out(settings, cells, ci, out, pair):
    """Cells of the path that method B does not build at a pair in this run, with the reason.

    A cell that the configuration leaves out and that has no stored fit is
    left out here, as 'sidrift fit liberty' leaves it out.
    """
    found = {}
    for cell in cells:
        if ci and cell not in settings.ci_cells:
            found[cell] = f"not among the CI cells of {settings.path}; make study fits it"
        elif f"{cell}/{pair.name}" in settings.left_out and not fit.model_path(out, pair.name, cell).exists():
            found[cell] = f"left out by {settings.path}: {settings.left_out[f'{cell}/{pair.name}']}"
    return found


def same_tables(written, signed, cells, where):
    """The path study's method B library holds the signed-off library's tables for its cells."""
    _, mine = derate.read_library(written)
    _, theirs = derate.read_library(signed)
    for cell in cells:
        if cell not in theirs:
            raise PathError(f"{where}: {signed} has no {cell}")
        for pin, arc in mine[cell].arcs.items():
            for table, values in arc.tables.items():
                other = theirs[cell].arcs[pin].tables[table]
                if (values.index_1 != other.index_1 or values.index_2 != other.index_2
                        or not (values.values == other.values).all()):
                    raise PathError(f"{where}: {cell} {pin} {table} differs from {signed}")


def prepare(found, mission, library, out):
    """Fixed load of every pair, and the aged netlists of every pair and time."""
    netlists, fresh = {}, {}
    for pair in found.pairs:
        fresh[pair.name] = out / "lib" / f"sidrift_{fit.fresh_corner(mission, pair)}.lib"
        _, cells = derate.read_library(fresh[pair.name])
        pin = library.cells[INVERTER].inputs[0]
        if INVERTER not in cells or pin not in cells[INVERTER].capacitance:
            raise PathError(f"{fresh[pair.name]}: {INVERTER}/{pin} has no capacitance")
        found.loads[pair.name] = found.load_inputs * cells[INVERTER].capacitance[pin]
        device_stresses = stresses(out, mission, pair, library)
        for time in found.times:
            paths = write_netlists(out, mission, pair, time, library, device_stresses, found.folder)
            netlists[(pair.name, time.label)] = {name: (path, library.cells[name].ports)
                                                 for name, path in paths.items()}
    return netlists, fresh


def simulate(found, mission, library, chains, netlists, workers):
    """Direct runs of every path, and on the grid the inverter's tau_prop for method C."""
    keys = [(pair, time, name) for pair in found.pairs for time in found.times for name in chains
            if (pair.name, name) in found.results]
    jobs = [lambda work, pair=pair, time=time, name=name: direct(
                chains[name], build.conditions(mission, corner_of(pair, time)), netlists[(pair.name, time.label)],
                found.loads[pair.name], found.slew, work, f"{pair.name}_{time.label}")
            for pair, time, name in keys]
    labels = [f"{name} {pair.name}_{time.label}" for pair, time, name in keys]
    points = [(pair, time) for pair in found.pairs for time in found.times] if found.grid else []
    jobs += [lambda work, pair=pair, time=time: inverter_point(
                 library, mission, build.conditions(mission, corner_of(pair, time)),
                 netlists[(pair.name, time.label)][INVERTER][0], work)
             for pair, time in points]
    labels += [f"{INVERTER} reference point {pair.name}_{time.label}" for pair, time in points]
    results = workers.map(jobs, labels, "paths")
    for (pair, time, name), run_ in zip(keys, results):
        path = found.results[(pair.name, name)]
        path.delays.setdefault("spice", {})[time.label] = dict(run_.delay)
        path.direct[time.label] = run_
    return {(pair.name, time.label): tau for (pair, time), tau in zip(points, results[len(keys):])}


def method_b_libraries(found, mission, settings, chains, out):
    """Method B's library of the paths' cells at every pair and time, with the cells it leaves out."""
    folder = out / found.folder / "lib" / "fit"
    origin = liberty.origin(mission)
    wanted = list(dict.fromkeys(cell for path in chains.values() for cell in path.cells))
    libraries = {}
    for pair in found.pairs:
        skipped = fit_left_out(settings, wanted, found.ci, out, pair)
        fitted = [cell for cell in wanted if cell not in skipped]
        fresh = fit.fresh_library(mission, pair, out)
        for time in found.times:
            name = f"sidrift_fit_{pair.name}_{time.label}"
            path = folder / f"{name}.lib"
            reasons = dict(skipped)
            if fitted:
                text, left_out = fit.fitted_library(mission, settings, pair,
                                                    fit.Age(time.label, seconds=time.seconds), name, fitted, out,
                                                    fresh=fresh, origin=origin)
                build.write_file(path, text)
                reasons.update({cell: f"its fit misses at {pair.name}: {reason}" for cell, reason in left_out.items()})
            present = [cell for cell in wanted if cell not in reasons]

            # At a mission corner the tables must be those of the library that is signed off
            if time.mission and present:
                signed = out / "lib" / "fit" / ("ci" if found.ci else "") / f"{name}.lib"
                if not signed.is_file():
                    raise PathError(f"{signed} missing; run 'sidrift fit liberty' first")
                same_tables(path, signed, present, f"{pair.name}_{time.label}")
            libraries[(pair.name, time.label)] = (path, present, reasons)

    for (pair, name), result in found.results.items():
        reasons = libraries[(pair, found.zero.label)][2]
        cell = next((cell for cell in chains[name].cells if cell in reasons), None)
        if cell is not None:
            result.missing["method_b"] = f"{cell} {reasons[cell]}"
    return libraries


def time_all(found, chains, fresh, libraries, out, workers):
    """OpenSTA on method A's library and the derate SDC at the mission times, and on method B's at every time."""
    jobs = []
    for pair in found.pairs:
        names = [name for name in chains if (pair.name, name) in found.results]
        for time in found.times:
            corner = f"{pair.name}_{time.label}"
            if time.mission:
                jobs.append(("method_a", pair, time, out / "lib" / f"sidrift_{corner}.lib", names, None))
                sdc = out / "sdc" / f"sidrift_{corner}.sdc"
                if not sdc.is_file():
                    raise PathError(f"{sdc} missing; run 'sidrift derate' first")
                jobs.append(("derate_sdc", pair, time, fresh[pair.name], names, sdc))
            path, present, _ = libraries[(pair.name, time.label)]
            timed = [name for name in names if all(cell in present for cell in chains[name].cells)]
            if timed:
                jobs.append(("method_b", pair, time, path, timed, None))
    timings = workers.map([lambda _, estimate=estimate, pair=pair, time=time, path=path, timed=timed, sdc=sdc:
                           time_library([chains[name] for name in timed], path,
                                        out / found.folder / "sta" / estimate / f"{pair.name}_{time.label}", found.slew,
                                        found.loads[pair.name], sdc)
                           for estimate, pair, time, path, timed, sdc in jobs],
                          [f"{estimate} {pair.name}_{time.label}" for estimate, pair, time, _, _, _ in jobs], "sta")

    # Every library run against the hand sum of its own stage delays
    for (estimate, pair, time, path, timed, sdc), timing in zip(jobs, timings):
        corner = f"{pair.name}_{time.label}"
        if sdc is None:
            _, cells = derate.read_library(path)
            for name in timed:
                where = f"{ESTIMATES[estimate]} {name} at {corner}"
                sums, problems = check_hand_sum(chains[name], cells, timing[name], found.slew, found.loads[pair.name],
                                                where)
                found.problems += problems
                found.hand_sums += [(where, edge, timing[name].delay[edge], sums[edge]) for edge in EDGES]
        for name in timed:
            found.results[(pair.name, name)].delays.setdefault(estimate, {})[time.label] = dict(timing[name].delay)
            if timing[name].warnings:
                found.sdc_warnings[corner] = timing[name].warnings


def check_direct(found, chains, fresh):
    """Each direct run at t = 0 against the sum of the cells' own delays at the slews the run gives them."""
    for pair in found.pairs:
        _, cells = derate.read_library(fresh[pair.name])
        for name, path in chains.items():
            if (pair.name, name) not in found.results:
                continue
            where = f"{name} path at {pair.name}_{found.zero.label}"
            run_ = found.results[(pair.name, name)].direct[found.zero.label]
            sums, problems = check_cell_sum(path, cells, run_, found.slew, found.loads[pair.name], where,
                                            found.cell_sum)
            found.problems += problems
            found.cell_sums += [(where, edge, run_.delay[edge], sums[edge]) for edge in EDGES]


def method_c(found, chains, taus, out):
    """Fresh STA times d(t): the study tables' at the mission times, or the grid's own runs."""
    zero = found.zero
    for pair in found.pairs:
        fresh_study = out / "results" / "study" / f"{pair.name}_{zero.label}.csv"
        factors = {}
        for time in found.times:
            if found.grid:
                factors[time.label] = taus[(pair.name, time.label)] / taus[(pair.name, zero.label)]
            if not time.mission:
                continue
            aged_study = out / "results" / "study" / f"{pair.name}_{time.label}.csv"
            factor = derate.inverter_derate(fresh_study, aged_study)
            if not found.grid:
                factors[time.label] = factor
                continue

            # The grid's run at a mission time against the study table's
            tau = study.read_figure(aged_study, INVERTER, "tau_prop_ps") * 1e-3
            run_ = taus[(pair.name, time.label)]
            found.study_taus.append((f"{pair.name}_{time.label}", run_, tau))
            if abs(run_ - tau) > STUDY_NS:
                found.problems.append(f"{INVERTER} tau_prop at {pair.name}_{time.label}: {run_ * 1e3:.3f} ps in the "
                                      f"path study's run against {tau * 1e3:.2f} ps in {aged_study}")
        for name in chains:
            if (pair.name, name) not in found.results:
                continue
            result = found.results[(pair.name, name)]
            fresh_sta = result.delays["method_a"][zero.label]
            result.delays["method_c"] = {label: {edge: fresh_sta[edge] * factor for edge in EDGES}
                                         for label, factor in factors.items()}


def gate(found):
    """Method A and method B against direct SPICE on both edges at every mission corner."""
    for estimate in GATED:
        found.comparisons[estimate] = []
        for result in found.results.values():
            values = result.delays.get(estimate, {})
            for time in found.times:
                if not time.mission:
                    continue
                if time.label not in values:
                    if estimate in result.missing:
                        continue
                    raise PathError(f"{result.name}: {ESTIMATES[estimate]} has no delay at "
                                    f"{result.pair.name}_{time.label}; the gate cannot run")
                found.comparisons[estimate] += compare(estimate, result.pair.name, result.path, time.label,
                                                       values[time.label], result.delays["spice"][time.label],
                                                       found.bound_pct)


def run(mission, settings, bound_pct, out, workers, grid=False, ci=False, corners=None, cell_sum=CELL_SUM_RANGE):
    """Direct runs and every estimate of every path, the checks of each, and the gate's comparisons."""
    out = Path(out)
    if grid and corners:
        raise PathError("the log time grid covers every corner; give no corners with it")
    whole = build.Library.load(mission)
    names = shifters(whole)
    if not names or INVERTER not in whole.cells:
        raise PathError(f"{mission.path} holds no level shifter or no {INVERTER}")
    chosen = [INVERTER] + names
    library = build.Library({name: whole.cells[name] for name in chosen},
                            {name: whole.functions[name] for name in chosen}, True)
    chains = {name: chain(library, name) for name in names}
    times = time_grid(mission) if grid else mission_grid(mission, corners)
    pairs = ([pair for pair in mission.pairs if any(mission.corner(name).pair == pair for name in corners)]
             if corners else list(mission.pairs))
    found = Study(mission, times, pairs, grid, ci, bound_pct, mission.slews_ns[SLEW_INDEX], cell_sum=cell_sum)
    found.results = {(pair.name, name): PathResult(pair, name) for pair in pairs for name in names}

    netlists, fresh = prepare(found, mission, library, out)
    taus = simulate(found, mission, library, chains, netlists, workers)
    libraries = method_b_libraries(found, mission, settings, chains, out)
    time_all(found, chains, fresh, libraries, out, workers)
    check_direct(found, chains, fresh)
    method_c(found, chains, taus, out)
    gate(found)
    return found
