# ----------------------------------------------------------------------
# __main__.py  Command line of the characteriser
# ----------------------------------------------------------------------

import argparse
import itertools
import logging
import os
import signal
import sys
import time
from pathlib import Path

from . import breakdown, bti, config, derate, fit, kit, kitcells, kitlib, logic, netlist, paths, report, stress, sweep
from .characterisation import build, characterise, edge, liberty, readback, refine, spice, study

log = logging.getLogger("sidrift")

ERRORS = (config.ConfigError, netlist.NetlistError, logic.LogicError, bti.ShiftError, kit.KitError,
          spice.SpiceError, sweep.SweepError, stress.StressError, characterise.CharacterisationError,
          study.StudyError, liberty.LibertyError, build.BuildError, kitcells.KitError, kitlib.KitLibraryError,
          readback.ReadbackError, refine.RefineError, fit.FitError, derate.DerateError, paths.PathError,
          breakdown.BreakdownError, report.ReportError)


def workers(arguments):
    count = arguments.workers or int(os.environ.get("SIDRIFT_WORKERS", "0")) or None
    return spice.Workers(Path(arguments.out) / "run", count)


def chosen_corners(arguments, mission):
    names = arguments.corners or [corner.name for corner in mission.corners]
    return [mission.corner(name) for name in names]


def command_corners(arguments):
    mission = config.load(arguments.config)
    build.build(mission, chosen_corners(arguments, mission), arguments.out, workers(arguments),
                everything=not arguments.corners, figures=not arguments.no_figures, cells=arguments.cells)


def command_sweep(arguments):
    mission = config.load(arguments.config)
    library = build.Library.load(mission)
    pool = workers(arguments)
    keys = sorted({(sweep.Flavour.of(device), pair.vddl if device.body != "VDDH" else pair.vddh)
                   for cell in library.cells.values() for device in cell.devices for pair in mission.pairs},
                  key=lambda key: (key[0].model, key[0].params, key[1]))
    results = pool.map([lambda folder, key=key: sweep.check_shift(key[0], key[1], mission.ageing_temperature_c,
                                                                  mission, folder, arguments.shift)
                        for key in keys])
    folder = Path(arguments.out) / "results"
    folder.mkdir(parents=True, exist_ok=True)
    failed = 0
    with open(folder / "device_sweep.csv", "w") as handle:
        handle.write("device,vds_v,vth_fresh_v,vth_shifted_v,applied_v,measured_v,result\n")
        for (flavour, vstress), (fresh, shifted, measured, passed) in zip(keys, results):
            verdict = "pass" if passed else "FAIL"
            failed += not passed
            handle.write(f"{flavour.label},{vstress:g},{fresh:.5f},{shifted:.5f},{arguments.shift:.5f},"
                         f"{measured:.5f},{verdict}\n")
            print(f"{flavour.label:<45} |Vds| {vstress:4.2f} V  |Vth| {fresh:.4f} -> {shifted:.4f} V  "
                  f"shift {measured * 1e3:+8.3f} mV of {arguments.shift * 1e3:+.1f} mV  {verdict}")
    if failed:
        raise sweep.SweepError(f"{failed} device sweeps missed the applied shift by more than "
                               f"{sweep.SHIFT_TOLERANCE * 1e3:g} mV or took the wrong sign")


def command_edge(arguments):
    """The input edge of every pair: sd_inv's fixed point at every slew, its tails cut on sd_inv's own grid."""
    mission = config.load(arguments.config, edges=False)
    library = build.Library.load(mission, [edge.DRIVER])
    cell = library.cells[edge.DRIVER]
    zero = next((time for time in mission.times if time.seconds == 0), None)
    if zero is None:
        raise config.ConfigError(f"{mission.path}: no mission time 0 gives the fresh {edge.DRIVER}")
    pairs = {pair: build.conditions(mission, config.Corner(pair, zero)) for pair in mission.pairs}
    tables, sources, loads, cut, moves = edge.generate((cell, build.CELLS / f"{edge.DRIVER}.spice"),
                                                       library.functions[edge.DRIVER], pairs, mission.all_slews,
                                                       mission.slews(edge.DRIVER), mission.loads_pf[edge.DRIVER],
                                                       mission.settle_ns, workers(arguments))
    for move in moves:
        print(f"edge: {move.pair} cut {move.cut:<6g} largest move of {edge.DRIVER} {move.table} at "
              f"{move.slew_ns:g} ns, {move.load_pf:g} pF: {(move.moved_ns - move.reference_ns) * 1e3:+.4f} ps "
              f"({move.share:.2f} of the limit)")
    for name, table in sources.items():
        borrowed = [f"{slew:g}" for slew, source in table.items() if source != slew]
        if borrowed:
            print(f"edge: {name} has no fixed point at {', '.join(borrowed)} ns; the shape of "
                  f"{min(set(table.values())):g} ns stands in")
    text = edge.text(tables, sources, loads, cut, f"python -m sidrift --config {arguments.config} edge")
    build.write_file(mission.edge_path, text)
    print(f"edge: tails cut at {cut:g}; {mission.edge_path} written")


def command_refine(arguments):
    """Every grid midpoint of method A's and method B's written libraries, and the testbench's points, against
    ngspice on the corner's aged netlists."""
    mission = config.load(arguments.config)
    library = build.Library.load(mission)
    percent, floor_ns = refine.read_bound(arguments.limits)
    corners = chosen_corners(arguments, mission)
    cells = arguments.cells or list(mission.cells)
    unknown = [cell for cell in cells if cell not in mission.cells]
    if unknown:
        raise refine.RefineError(f"{unknown[0]} is not a cell of {mission.path}")
    judged = {"A": cells, "B": cells}
    if arguments.ci:
        ci_cells = fit.load(arguments.fit_config, mission).ci_cells
        judged["B"] = [cell for cell in cells if cell in ci_cells]
    out = Path(arguments.out)
    folders = {"A": out / "lib", "B": out / "lib" / "fit" / ("ci" if arguments.ci else "")}
    prefixes = {"A": "sidrift", "B": "sidrift_fit"}

    # Each method's written model of every judged cell, on the mission's grid of the cell
    models = {}
    for corner, method in itertools.product(corners, refine.METHODS):
        path = folders[method] / f"{prefixes[method]}_{corner.name}.lib"
        if not path.is_file():
            raise refine.RefineError(f"{path}: method {method}'s library of {corner.name} is not built")
        written = readback.cell_models(path)
        for cell in judged[method]:
            if cell not in written:
                raise refine.RefineError(f"{path}: method {method}'s library holds no {cell}")
            model = written[cell]
            if not refine.same_grid((model.slews, model.loads), (mission.slews(cell), mission.loads_pf[cell])):
                raise refine.RefineError(f"{path}: {cell} is not on the grid of {mission.path}")
            models[(method, corner.name, cell)] = model

    names = {corner.name for corner in corners}
    points = [point for point in refine.read_points(arguments.points, mission)
              if point.corner in names and point.cell in cells]
    runs = [(corner.name, cell, "midpoint", slews, loads) for corner in corners for cell in cells
            for slews, loads in refine.between(mission.slews(cell), mission.loads_pf[cell])]
    runs += [(point.corner, point.cell, "point", [point.slew], [point.load]) for point in points]

    def job(corner, cell, slews, loads):
        path = (out / "aged" / corner / f"{cell}.spice").resolve()
        if not path.is_file():
            raise netlist.NetlistError(f"{path}: build the corner first")
        return lambda folder: characterise.characterise(
            library.cells[cell], library.functions[cell], path, build.conditions(mission, mission.corner(corner)),
            slews, loads, mission.settle_ns, folder)

    results = workers(arguments).map([job(corner, cell, slews, loads) for corner, cell, _, slews, loads in runs],
                                     [f"{corner} {cell} {kind}s {len(slews)} x {len(loads)}"
                                      for corner, cell, kind, slews, loads in runs], "refine runs")
    rows = []
    for (corner, cell, kind, _, _), result in zip(runs, results):
        for method in refine.METHODS:
            if cell in judged[method]:
                rows += [(method, corner, cell, kind, miss)
                         for miss in refine.compare(models[(method, corner, cell)], result, percent, floor_ns)]
    write_refine(out / "results" / "refine.csv", rows, ("method", "corner", "cell", "kind"))


def write_refine(path, rows, columns=("corner", "cell")):
    """Every compared point's error, and the worst of each group of labels on the terminal; a miss fails."""
    path.parent.mkdir(parents=True, exist_ok=True)
    worst = {}
    with open(path, "w") as handle:
        handle.write(",".join(columns) + ",table,pin,slew_ns,load_pf,interpolated_ns,simulated_ns,share_of_bound\n")
        for *labels, miss in rows:
            if len(labels) != len(columns):
                raise characterise.CharacterisationError(f"{path}: row {labels} does not give {columns}")
            handle.write(",".join(labels) + f",{miss.table},{miss.pin},{miss.slew:g},{miss.load:g},"
                         f"{miss.interpolated:.6g},{miss.simulated:.6g},{miss.ratio:.3f}\n")
            key = tuple(labels)
            if key not in worst or miss.ratio > worst[key].ratio:
                worst[key] = miss
    widths = {"method": 1, "corner": 8, "cell": 9, "kind": 8}
    for labels, top in worst.items():
        prefix = " ".join(f"{label:<{widths.get(column, 8)}}" for column, label in zip(columns, labels))
        print(f"{prefix} worst {top.ratio:5.2f} of bound: {top.table} {top.pin} at "
              f"slew {top.slew:g} ns, load {top.load:g} pF ({top.interpolated * 1e3:.1f} ps against "
              f"{top.simulated * 1e3:.1f} ps)")
    largest = max((miss.ratio for miss in worst.values()), default=None)
    if largest is None:
        raise characterise.CharacterisationError(f"{path}: no midpoint was compared")
    print(f"worst midpoint error: {largest:.2f} of the bound")
    if largest > 1.0:
        raise characterise.CharacterisationError(
            f"a point between grid points misses the interpolation bound; add grid points there ({path})")


def command_kit(arguments):
    """Kit cells: mended schematics for extraction, then one library per kit corner."""
    settings = kitcells.load(arguments.kit_config)
    if arguments.action == "schematics":
        for path in kitcells.schematics(settings, arguments.out):
            log.info("wrote %s", path)
        return
    if arguments.action == "check":
        library = kitcells.library_path(arguments.out, settings.required_corner)
        median = kitcells.check_required(settings, library, Path(arguments.out) / "signoff" / "kit" / "report.json")
        print(kitcells.check_summary(settings, median))
        return
    if arguments.action == "probe":
        if len(arguments.point) != 4:
            raise kitcells.KitError("kit probe needs CORNER CELL SLEW_NS LOAD_PF")
        corner, cell, slew, load = arguments.point
        try:
            slew, load = float(slew), float(load)
        except ValueError:
            raise kitcells.KitError(f"kit probe: slew {slew!r} and load {load!r} must be numbers") from None
        results = kitcells.probe(settings, corner, cell, slew, load, Path(arguments.out) / "run" / "probe")
        print(f"{cell} at {corner}, slew {slew:g} ns, load {load:g} pF, values in ps")
        print(f"{'':<30}" + "".join(f"{table:>17}" for table in kitcells.PROBE_TABLES))
        for name, values in results.items():
            print(f"{name:<30}" + "".join(f"{values[table] * 1e3:17.2f}" for table in kitcells.PROBE_TABLES))
        return
    if arguments.action == "refine":
        rows = kitcells.refine_grid(settings, arguments.out, workers(arguments), arguments.percent,
                                    arguments.floor_ps * 1e-3)
        write_refine(Path(arguments.out) / "results" / "kit_refine.csv",
                     [(corner, cell, miss) for corner, cell, miss in rows])
        return
    kitcells.build_libraries(settings, arguments.out, workers(arguments), everything=arguments.all)


def fit_parts(arguments, mission, settings, pool, thresholds):
    """Every chosen cell at every pair, with its reference device swept."""
    library = build.Library.load(mission)
    names = list(settings.ci_cells) if arguments.ci else (arguments.cells or list(mission.cells))
    unknown = [name for name in names if name not in mission.cells]
    if unknown:
        raise fit.FitError(f"{unknown[0]} is not a cell of {mission.path}")
    keys = [(name, pair) for name in names for pair in mission.pairs]
    return pool.map([lambda folder, name=name, pair=pair: fit.prepare(mission, library, name, pair, thresholds, folder)
                     for name, pair in keys])


def fit_liberties(arguments, mission, settings, out):
    """Method B libraries from the stored fits: one age, or every mission corner at the reference workload."""
    start = time.perf_counter()
    names = list(settings.ci_cells) if arguments.ci else arguments.cells
    library = build.Library.load(mission, names)
    names = list(library.cells)
    pairs = [mission.pair(arguments.pair)] if arguments.pair else list(mission.pairs)
    if arguments.age is not None and arguments.dvref is not None:
        raise fit.FitError("give an age or a dVref, not both")
    if arguments.dvref is not None:
        if not arguments.dvref >= 0:
            raise fit.FitError(f"dVref {arguments.dvref:g} V is negative")
        ages = [fit.Age(f"dvref{arguments.dvref * 1e3:g}mV", dvref=arguments.dvref)]
    elif arguments.age is not None:
        ages = [fit.Age(arguments.age, seconds=config.parse_time(arguments.age, "--age"))]
    else:
        ages = [fit.Age(entry.name, seconds=entry.seconds) for entry in mission.times]
    jobs = [(pair, age) for pair in pairs for age in ages]
    if arguments.corners:
        if arguments.pair or arguments.age is not None or arguments.dvref is not None:
            raise fit.FitError("--corners names mission corners; give no --pair, --age or --dvref with it")
        jobs = [(corner.pair, fit.Age(corner.time.name, seconds=corner.time.seconds))
                for corner in (mission.corner(name) for name in arguments.corners)]
    if arguments.name and len(jobs) != 1:
        raise fit.FitError("--name needs one pair and one age")
    probabilities = fit.probabilities_of(arguments.probability, names,
                                         {name: library.cells[name].inputs for name in names}, mission.duty)
    left = [name for name in mission.cells if name not in names]
    scope = None
    if left:
        chosen = "the CI cells of " + str(settings.path) if arguments.ci else "the chosen cells"
        scope = f"Holds {chosen} only; not in it: {', '.join(left)}."

    # Every library is made before any is written, so a failure leaves the earlier set whole
    folder = out / "lib" / "fit" / ("ci" if arguments.ci else "")
    origin = liberty.origin(mission)
    fresh = {}
    made = []
    for pair, age in jobs:
        if pair.name not in fresh:
            fresh[pair.name] = fit.fresh_library(mission, pair, out)
        name = arguments.name or f"sidrift_fit_{pair.name}_{age.label}"
        text, left_out = fit.fitted_library(mission, settings, pair, age, name, names, out, probabilities, scope,
                                            fresh[pair.name], origin)
        made.append((name, text, left_out))
    elapsed = time.perf_counter() - start
    for name, text, left_out in made:
        build.write_file(folder / f"{name}.lib", text)
        print(f"{name}: {len(names) - len(left_out)} cells written to {folder / (name + '.lib')}"
              + (f"; left out: {', '.join(left_out)}" if left_out else ""))
    print(f"{len(made)} method B librar{'y' if len(made) == 1 else 'ies'} made in {elapsed * 1e3:.0f} ms")


def command_fit(arguments):
    """Method B: simulate its samples, or fit and score them, or study degree and count."""
    mission = config.load(arguments.config)
    settings = fit.load(arguments.fit_config, mission)
    limits = fit.bounds(arguments.bounds)
    out = Path(arguments.out)
    if arguments.action == "liberty":
        fit_liberties(arguments, mission, settings, out)
        return
    pool = workers(arguments)
    thresholds = fit.Thresholds(mission)
    parts = fit_parts(arguments, mission, settings, pool, thresholds)

    if arguments.action == "samples":
        count = settings.samples if arguments.samples is None else arguments.samples
        points = {}
        for part in parts:
            scoring = fit.scoring_points(settings, mission, part.cell, part.pair, part.reference)
            points[part.name] = (fit.training_points(settings, part.cell, part.reference, scoring, count)
                                 + [point for point in scoring if point.kind == "held"])
            if arguments.check:
                points[part.name] += fit.check_points(settings, part.cell, part.reference, scoring)
        keys = [(part, point) for part in parts for point in points[part.name]]
        runs = pool.map([lambda folder, part=part, point=point: fit.simulate(part, point, thresholds, folder)
                         for part, point in keys], [f"{part.name} {point.label}" for part, point in keys], "samples")
        for part in parts:
            chosen = [run for (owner, _), run in zip(keys, runs) if owner is part]
            path = fit.samples_path(out, part.pair.name, part.cell.name)
            fit.write_runs(path, part, chosen)
            log.info("%s: %d runs written to %s", part.name, len(chosen), path)
        return

    if arguments.action == "study":
        # The last stored draws and the box design at the study's levels are held back from every fit
        # and choose the degree and the count of draws past the fixed design
        rows = ["part,degree,coordinate_degree,draws,validation_delay,validation_slew,validation_power,uncovered,"
                "delay_share,slew_share,power_share"]
        cache = {}
        for part in parts:
            runs = fit.read_runs(fit.samples_path(out, part.pair.name, part.cell.name), part)
            available = (sum(run.point.kind == "train" for run in runs) - fit.design_size(settings, part.cell)
                         - arguments.validation)
            for degree, order, count in itertools.product(arguments.degrees, arguments.coordinate_degrees,
                                                          arguments.counts):
                if count > available:
                    continue
                try:
                    result, _ = fit.score(part, runs, settings, limits, out, degree, count, cache,
                                          arguments.validation, order)
                except fit.FitError as error:
                    if "cannot fit" not in str(error):
                        raise
                    continue
                shares = [fit.worst([entry for entry in result.validation if entry.kind == kind]).share
                          for kind in ("delay", "slew", "power")]
                scoring = [result.worst(kind).share for kind in ("delay", "slew", "power")]
                rows.append(f"{part.name},{degree},{order},{count}," + ",".join(f"{value:.4f}" for value in shares)
                            + f",{result.uncovered}," + ",".join(f"{value:.4f}" for value in scoring))
                print(f"{part.name:<14} degree {degree}  order {order}  {count:3d} draws  validation delay "
                      f"{shares[0]:6.3f}  slew {shares[1]:6.3f}  power {shares[2]:6.3f}  uncovered "
                      f"{result.uncovered:2d}   scoring delay {scoring[0]:6.3f}  slew {scoring[1]:6.3f}  "
                      f"power {scoring[2]:6.3f}")
        if len(rows) == 1:
            raise fit.FitError("no degree and count could be tried on the stored draws")
        build.write_file(out / "fit" / "study.csv", "\n".join(rows) + "\n")
        return

    scores = []
    for part in parts:
        runs = fit.read_runs(fit.samples_path(out, part.pair.name, part.cell.name), part)
        result, model = fit.score(part, runs, settings, limits, out)
        scores.append(result)

        # A timing miss gives no model; a power miss alone keeps it, because
        # no Liberty group holds the study power
        path = fit.model_path(out, part.pair.name, part.cell.name)
        path.unlink(missing_ok=True)
        if all(result.worst(kind).share <= 1.0 for kind in ("delay", "slew")):
            fresh = out / "lib" / f"sidrift_{fit.fresh_corner(mission, part.pair)}.lib"
            build.write_file(path, fit.stored(part, model, settings, result, fresh).to_json() + "\n")
    build.write_file(out / "fit" / "score.csv", fit.score_table(scores))
    build.write_file(out / "fit" / "errors.csv", fit.error_table(scores))
    text = fit.report(scores, settings, limits, settings.left_out)
    build.write_file(out / "fit" / "report.md", text)
    print(text, end="")
    problems = fit.check_left_out(settings, scores, arguments.pending)
    if problems:
        raise fit.FitError("unseen-point gate missed: " + "; ".join(problems))
    print(fit.gate_summary(scores, settings.left_out, arguments.pending))


def command_derate(arguments):
    """Method C, the derate SDC of every corner and the test ALU's paths against the aged libraries."""
    mission = config.load(arguments.config)
    limits = fit.bounds(arguments.bounds)
    factors, summaries, _, timings, findings = derate.run(mission, limits, arguments.out, workers(arguments),
                                                           arguments.pending)
    for corner, (factor, _) in factors.items():
        print(derate.corner_line(corner, factor, summaries))
    for corner, _, aged, derated, flat in timings:
        for name, run in (("per-cell SDC", derated), ("flat SDC", flat)):
            (low, path), _, count, total = derate.extreme_gaps(aged, run, "late")
            (early, _), _, early_count, _ = derate.extreme_gaps(aged, run, "early")
            print(f"{corner:<8} {name:<12} late misses {count:3d} of {total}, worst {low * 1e3:+7.1f} ps "
                  f"({path.label}); early misses {early_count:3d}, worst {early * 1e3:+7.1f} ps")
    print(f"report: {Path(arguments.out) / 'derate' / 'report.md'}")
    problems = derate.check_listed(findings, arguments.pending)
    if problems:
        raise derate.DerateError("the list of unmet figures disagrees with this run: " + "; ".join(problems))
    print(f"derate: {len(findings)} findings, each on {arguments.pending}")


def command_paths(arguments):
    """Ten inverters into each shifter and the logic paths: direct runs, every estimate, the crossings and the
    timed-path gate."""
    mission = config.load(arguments.config)
    settings = fit.load(arguments.fit_config, mission)
    bound = paths.path_bound(arguments.bounds)
    found = paths.run(mission, settings, bound, arguments.out, workers(arguments), grid=arguments.grid,
                      ci=arguments.ci, corners=arguments.corners, cell_sum=paths.logic.read_cell_sum(arguments.paths))
    rows = paths.write(found, arguments.out)
    for result in found.results.values():
        print("\n".join(paths.error_lines(found, result)))
    if rows is not None:
        print(f"first crossing of normalised delay {paths.MARGIN:.2f}, with the range its error allows:")
        for row in rows:
            print(f"  {row.result.pair.name:<3} {row.result.path:<9} {paths.ESTIMATES[row.estimate]:<13} "
                  f"{row.describe()}")
    logic, chains = paths.logic.run(mission, settings, bound, arguments.out, workers(arguments), arguments.paths,
                                    ci=arguments.ci, corners=arguments.corners)
    paths.logic.write(logic, chains, arguments.out)
    for study in (found, logic):
        for line in paths.check_lines(study):
            print(f"paths: {line}")
    print(f"report: {Path(arguments.out) / 'path' / 'report.md'} and {Path(arguments.out) / paths.logic.FOLDER}"
          f"/report.md")
    for study, kind in ((found, "shifter paths"), (logic, "logic paths")):
        for line in paths.gate_lines(study):
            print(line.replace("paths: ", f"paths: {kind}: ", 1))
    problems = found.problems + logic.problems
    if problems:
        raise paths.PathError("; ".join(problems))
    missed = [item for study in (found, logic) for items in study.comparisons.values() for item in paths.misses(items)]
    if missed:
        raise paths.PathError(f"timed-path gate missed on {len(missed)} edges, each outside "
                              f"{bound:g} % of direct SPICE: "
                              + "; ".join(f"{paths.ESTIMATES[item.estimate]} {item.describe()}"
                                          for item in missed[:6])
                              + (f" and {len(missed) - 6} more" if len(missed) > 6 else ""))


def command_breakdown(arguments):
    """Each shifter at 10 y with one device aged at a time, then all together."""
    mission = config.load(arguments.config)
    found = breakdown.run(mission, arguments.out, workers(arguments), arguments.cells)
    print(f"{'pair':<4} {'cell':<9} {'aged':<6} {'dVth mV':>8} {'tau_prop ps':>12} {'change ps':>10} "
          f"{'change %':>9} {'share %':>8}")
    for row in found:
        print(f"{row['pair']:<4} {row['cell']:<9} {row['aged']:<6} {row['dvth_mv']:>8} {row['tau_prop_ps']:>12} "
              f"{row['change_ps']:>10} {row['change_pct']:>9} {row['share_pct']:>8}")
    print(f"breakdown: {len(found)} runs written to {Path(arguments.out) / 'results' / 'breakdown.csv'}")


def command_report(arguments):
    """The study report and its figures from the files of one build."""
    mission = config.load(arguments.config)
    settings = fit.load(arguments.fit_config, mission)
    path = report.run(mission, settings, arguments.out, ci=arguments.ci, signoff=arguments.signoff,
                      reference=arguments.reference)
    print(f"report: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sidrift", description="ageing-aware cell characteriser")
    parser.add_argument("--config", default="config/mission.toml", help="mission configuration")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--workers", type=int, default=0,
                        help="parallel ngspice runs (default: SIDRIFT_WORKERS, else every core)")
    commands = parser.add_subparsers(dest="command", required=True)

    corners_command = commands.add_parser("corners", help="aged netlists, Liberty and study figures of corners")
    corners_command.add_argument("corners", nargs="*", help="corner names such as lo_10y (default: every corner)")
    corners_command.add_argument("--no-figures", action="store_true",
                                 help="leave out the study's power runs and study tables")
    corners_command.add_argument("--cells", nargs="+", default=None,
                                 help="build only these cells, into a partial library of each named corner")
    corners_command.set_defaults(run=command_corners)

    sweep_command = commands.add_parser("sweep", help="device sweep with a gate-series source of known value")
    sweep_command.add_argument("--shift", type=float, default=0.1, help="applied source in volts")
    sweep_command.set_defaults(run=command_sweep)

    edge_command = commands.add_parser("edge", help="input edge of the own-cell tables, written into the "
                                                    "configuration's edge file")
    edge_command.set_defaults(run=command_edge)

    refine_command = commands.add_parser("refine", help="interpolation error of method A's and method B's libraries "
                                                        "at every grid midpoint of built corners")
    refine_command.add_argument("corners", nargs="*", help="built corners (default: every corner)")
    refine_command.add_argument("--cells", nargs="*", default=None, help="cells to check (default: every cell)")
    refine_command.add_argument("--ci", action="store_true",
                                help="method B's libraries of the CI cells, as make fit-liberty-ci writes them")
    refine_command.add_argument("--points", default="config/refine.toml", help="testbench's points between grid points")
    refine_command.add_argument("--limits", default="signoff/sidrift.limits.toml",
                                help="the specification's limits, whose arc error bound is judged")
    refine_command.add_argument("--fit-config", default="config/fit.toml", help="method B configuration")
    refine_command.set_defaults(run=command_refine)

    kit_command = commands.add_parser("kit", help="kit cells against the kit's own tables")
    kit_command.add_argument("action", choices=["schematics", "libs", "refine", "check", "probe"],
                             help="schematics: mend kit schematics for extraction; libs: characterise and write; "
                                  "refine: interpolation error at every grid midpoint; check: the required "
                                  "corner's library and sign-off report; probe: one point with changed "
                                  "models")
    kit_command.add_argument("point", nargs="*", help="probe: CORNER CELL SLEW_NS LOAD_PF")
    kit_command.add_argument("--percent", type=float, default=5.0, help="relative bound of refine in percent")
    kit_command.add_argument("--floor-ps", type=float, default=2.0, help="absolute bound of refine in ps")
    kit_command.add_argument("--kit-config", default="config/kit.toml", help="kit configuration")
    kit_command.add_argument("--all", action="store_true", help="also build the parts the configuration leaves out")
    kit_command.set_defaults(run=command_kit)
    fit_command = commands.add_parser("fit", help="method B: polynomial fit of ageing, scored on unseen points")
    fit_command.add_argument("action", choices=["samples", "score", "study", "liberty"],
                             help="samples: simulate training and held-out samples; score: fit the stored samples "
                                  "and score them; study: error against degree and sample count; liberty: aged "
                                  "Liberty from the stored fits, without simulation")
    fit_command.add_argument("--fit-config", default="config/fit.toml", help="method B configuration")
    fit_command.add_argument("--bounds", default="config/bounds.toml", help="the specification's bounds")
    fit_command.add_argument("--pending", default="signoff/pending", help="list of unmet figures")
    fit_command.add_argument("--cells", nargs="*", default=None, help="cells (default: every cell)")
    fit_command.add_argument("--ci", action="store_true", help="the configuration's CI cells")
    fit_command.add_argument("--samples", type=int, default=None,
                             help="samples: Halton draws to simulate past the fixed design (default: the "
                                  "configuration's)")
    fit_command.add_argument("--degrees", type=int, nargs="*", default=[2, 3, 4], help="study: degrees")
    fit_command.add_argument("--coordinate-degrees", type=int, nargs="*", default=[1, 2],
                             help="study: degrees in the stress-ratio coordinates")
    fit_command.add_argument("--counts", type=int, nargs="*", default=[0, 4, 8, 12, 16],
                             help="study: counts of Halton draws past the fixed design")
    fit_command.add_argument("--check", action="store_true",
                             help="samples: also simulate the study's box design, held back from every fit")
    fit_command.add_argument("--validation", type=int, default=16,
                             help="study: last stored draws held back from every fit")
    fit_command.add_argument("--pair", default=None, help="liberty: supply pair (default: every pair)")
    fit_command.add_argument("--age", default=None,
                             help="liberty: mission time such as 7y (default: every mission time)")
    fit_command.add_argument("--dvref", type=float, default=None,
                             help="liberty: reference shift in V for every cell, in place of an age")
    fit_command.add_argument("--probability", action="append", default=[], metavar="CELL/PIN=P",
                             help="liberty: signal probability of one input (default: the reference workload)")
    fit_command.add_argument("--name", default=None, help="liberty: library and file name for one pair and age")
    fit_command.add_argument("--corners", nargs="*", default=None,
                             help="liberty: mission corners such as lo_10y (default: every mission corner)")
    fit_command.set_defaults(run=command_fit)

    derate_command = commands.add_parser("derate", help="method C, the derate SDC and the test ALU's paths")
    derate_command.add_argument("--bounds", default="config/bounds.toml", help="the specification's bounds")
    derate_command.add_argument("--pending", default="signoff/pending", help="list of unmet figures")
    derate_command.set_defaults(run=command_derate)

    paths_command = commands.add_parser("paths", help="path study: ten inverters into each shifter, the logic "
                                                      "paths, and the timed-path gate")
    paths_command.add_argument("--grid", action="store_true",
                               help="the log time grid to 15 y with every estimate and the crossing times "
                                    "(default: the mission times)")
    paths_command.add_argument("--ci", action="store_true", help="method B of the configuration's CI cells only")
    paths_command.add_argument("--corners", nargs="*", default=None,
                               help="mission corners such as lo_10y, each with its pair's t = 0 (default: every one)")
    paths_command.add_argument("--fit-config", default="config/fit.toml", help="method B configuration")
    paths_command.add_argument("--bounds", default="config/bounds.toml", help="the specification's bounds")
    paths_command.add_argument("--paths", default="config/paths.toml", help="logic paths of the gate")
    paths_command.set_defaults(run=command_paths)

    breakdown_command = commands.add_parser("breakdown", help="each shifter's delay change at 10 y by aged device")
    breakdown_command.add_argument("--cells", nargs="*", default=None, help="shifters (default: every one)")
    breakdown_command.set_defaults(run=command_breakdown)

    report_command = commands.add_parser("report", help="the study report and its figures from one build")
    report_command.add_argument("--ci", action="store_true",
                                help="a CI build: method B of the CI cells and the path gate's mission times")
    report_command.add_argument("--signoff", default=None,
                                help="sign-off's report.json of method A (default: BUILD/signoff/sidrift)")
    report_command.add_argument("--reference", default="config/study.toml",
                                help="the level-shifter study's own figures")
    report_command.add_argument("--fit-config", default="config/fit.toml", help="method B configuration")
    report_command.set_defaults(run=command_report)
    arguments = parser.parse_args(argv)

    logging.basicConfig(level=logging.INFO, format="sidrift: %(message)s")
    signal.signal(signal.SIGTERM, spice.request_stop)
    signal.signal(signal.SIGINT, spice.request_stop)
    status = 0
    try:
        arguments.run(arguments)
    except ERRORS as error:
        log.error("%s", error)
        status = 1
    except spice.Stopped:
        pass

    # A stop outranks any error that it may have caused, such as a tool ended by Ctrl-C
    if spice.stop_signal is not None:
        log.error("stopped by signal %s", signal.Signals(spice.stop_signal).name)
        return 128 + spice.stop_signal
    return status


if __name__ == "__main__":
    sys.exit(main())
