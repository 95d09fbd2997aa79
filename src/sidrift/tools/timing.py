# ----------------------------------------------------------------------
# timing.py  Cost of one method A cell job and one method B run
# ----------------------------------------------------------------------

import argparse
import sys
import time
from collections import defaultdict
from pathlib import Path

from .. import bti, config, fit, netlist, stress, sweep
from ..characterisation import build, characterise, spice, study

# Run names start with the deck's kind; characterisation's later runs add a suffix
KINDS  = ("sweep", "stress", "arcs", "study")
PASSES = ("short", "whole")


class TimingError(Exception):
    pass


def kind_of(name):
    """Split key of one ngspice run, from the name that the product gives it."""
    kind = name.split("_")[0]
    if kind not in KINDS:
        raise TimingError(f"ngspice run {name} is of no known kind")
    last = name.rsplit("_", 1)[-1]
    return f"{kind} {last}" if kind == "arcs" and last in PASSES else kind


class Clock:
    """Wall time of every ngspice run by kind, while installed over spice.run."""

    def __init__(self):
        self.spent = defaultdict(float)
        self.counts = defaultdict(int)
        self.real = None

    def __enter__(self):
        self.real = spice.run

        def run(deck, folder, name):
            kind = kind_of(name)
            start = time.perf_counter()
            try:
                return self.real(deck, folder, name)
            finally:
                self.spent[kind] += time.perf_counter() - start
                self.counts[kind] += 1

        spice.run = run
        return self

    def __exit__(self, *exception):
        spice.run = self.real


def cell_job(mission, library, name, corner, folder):
    """Method A of one committed aged netlist with its study power, as the corner build runs it."""
    cell = library.cells[name]
    path = (build.CELLS / "aged" / corner.name / f"{name}.spice").resolve()
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    conditions = build.conditions(mission, corner)
    characterise.characterise(cell, library.functions[name], path, conditions, mission.slews(name),
                              mission.loads_pf[name], mission.settle_ns, folder)
    study.power(cell, library.functions[name], path, conditions, study.centre(mission.slews_ns),
                study.centre(mission.loads_pf[name]), folder)


def sample_run(mission, settings, library, name, pair, folder):
    """Method B's first drawn training sample of one part: stress run, sweeps, whole grid and study power."""
    thresholds = fit.Thresholds(mission)
    part = fit.prepare(mission, library, name, pair, thresholds, folder)
    scoring = fit.scoring_points(settings, mission, part.cell, part.pair, part.reference)

    # The first Halton draw past the fixed design, the sample timed before the design was added
    point = fit.training_points(settings, part.cell, part.reference, scoring, 1)[-1]
    fit.simulate(part, point, thresholds, folder)


def measure(job):
    with Clock() as clock:
        start = time.perf_counter()
        job()
        total = time.perf_counter() - start
    return total, dict(clock.spent), dict(clock.counts)


def table(label, total, spent, counts):
    lines = [f"{label}: {total:.2f} s"]
    for kind in sorted(spent):
        lines.append(f"  {kind:<12} {spent[kind]:7.2f} s  {counts[kind]:3d} runs")
    lines.append(f"  {'other':<12} {total - sum(spent.values()):7.2f} s")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sidrift.tools.timing",
                                     description="time one method A cell job and one method B run")
    parser.add_argument("--config", default="config/mission.toml")
    parser.add_argument("--fit-config", default="config/fit.toml")
    parser.add_argument("--cell", default="sd_lhstd")
    parser.add_argument("--corner", default="lo_10y")
    parser.add_argument("--pair", default="lo")
    parser.add_argument("--out", default="build/timing")
    arguments = parser.parse_args(argv)
    try:
        mission = config.load(arguments.config)
        settings = fit.load(arguments.fit_config, mission)
        library = build.Library.load(mission, [arguments.cell])
        corner = mission.corner(arguments.corner)
        pair = mission.pair(arguments.pair)
        folder = Path(arguments.out)
        print(table(f"method A {arguments.cell} at {corner.name}",
                    *measure(lambda: cell_job(mission, library, arguments.cell, corner, folder / "cell"))))
        print(table(f"method B {arguments.cell} at {pair.name}",
                    *measure(lambda: sample_run(mission, settings, library, arguments.cell, pair,
                                                folder / "sample"))))
    except (TimingError, config.ConfigError, fit.FitError, build.BuildError, netlist.NetlistError, bti.ShiftError,
            sweep.SweepError, stress.StressError, *build.ERRORS) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
