# ----------------------------------------------------------------------
# logic.py  Logic-cell paths of the timed-path gate
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from .. import config
from ..characterisation import build
from .chain import INVERTER, SLEW_INDEX, PathError, logic_chain
from .crossing import mission_grid
from .report import curve_table, error_lines, gate_lines, gate_table
from .gate import worst_by_path
from .study import (ESTIMATES, PathResult, Study, check_direct, gate, method_b_libraries, method_c, prepare, simulate,
                    time_all)

FOLDER = "path/logic"


@dataclass(frozen=True)
class LogicPath:
    name: str
    pattern: tuple
    stages: int
    pairs: tuple
    fanout: int = 0


def read_cell_sum(path):
    """Range of the direct run at t = 0 against the cells' own sum, as shares of the sum."""
    try:
        data = config.read_toml(path, ("path", "cell_sum"), ("cell_sum",))
    except config.ConfigError as error:
        raise PathError(str(error)) from None
    table = data["cell_sum"]
    unknown = sorted(set(table) - {"below_pct", "above_pct"})
    if unknown:
        raise PathError(f"{path}: unknown key {unknown[0]!r} in [cell_sum]")
    values = [table.get(key) for key in ("below_pct", "above_pct")]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values) or \
            values[0] < 0 or values[1] <= -values[0]:
        raise PathError(f"{path}: [cell_sum] needs below_pct of 0 or more and above_pct above -below_pct, "
                        f"not {values}")
    return -values[0] / 100, values[1] / 100


def read_paths(path, mission):
    """The logic paths of a paths file, each checked against the mission's cells and pairs."""
    try:
        data = config.read_toml(path, ("path", "cell_sum"), ("path",))
    except config.ConfigError as error:
        raise PathError(str(error)) from None
    entries = data["path"]
    if not isinstance(entries, list) or not entries:
        raise PathError(f"{path}: [[path]] must hold at least one path")
    found = []
    for entry in entries:
        unknown = sorted(set(entry) - {"name", "pattern", "stages", "pairs", "fanout"})
        if unknown:
            raise PathError(f"{path}: unknown key {unknown[0]!r} in [[path]]")
        name, pattern, stages, pairs = (entry.get(key) for key in ("name", "pattern", "stages", "pairs"))
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise PathError(f"{path}: path name {name!r} must be lower-case letters, digits and underscores")
        if not isinstance(pattern, list) or not pattern or not all(cell in mission.cells for cell in pattern):
            raise PathError(f"{path}: path {name}: pattern {pattern!r} must list cells of {mission.path}")
        if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
            raise PathError(f"{path}: path {name}: stages {stages!r} must be a positive count")
        fanout = entry.get("fanout", 0)
        if "fanout" in entry and (isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 1):
            raise PathError(f"{path}: path {name}: fanout {fanout!r} must be a positive count")
        if not isinstance(pairs, list) or not pairs:
            raise PathError(f"{path}: path {name}: pairs must name at least one pair")
        for pair in pairs:
            try:
                mission.pair(pair)
            except config.ConfigError as error:
                raise PathError(f"{path}: path {name}: {error}") from None
        found.append(LogicPath(name, tuple(pattern), stages, tuple(pairs), fanout))
    if len({entry.name for entry in found}) != len(found):
        raise PathError(f"{path}: path names repeat")
    return found


def run(mission, settings, bound_pct, out, workers, paths_file, ci=False, corners=None):
    """Direct runs and method A, method B, method C and derate SDC estimates of every logic path at the mission
    times of its pairs, the checks of each, and the gate's comparisons."""
    out = Path(out)
    entries = read_paths(paths_file, mission)
    chosen = sorted({cell for entry in entries for cell in entry.pattern} | {INVERTER})
    whole = build.Library.load(mission, chosen)
    chains = {entry.name: logic_chain(whole, entry.name, entry.pattern, entry.stages, entry.fanout)
              for entry in entries}
    wanted = {pair for entry in entries for pair in entry.pairs}
    if corners:
        wanted &= {mission.corner(name).pair.name for name in corners}
    pairs = [pair for pair in mission.pairs if pair.name in wanted]
    found = Study(mission, mission_grid(mission, corners), pairs, False, ci, bound_pct, mission.slews_ns[SLEW_INDEX],
                  folder=FOLDER, load_inputs=0, cell_sum=read_cell_sum(paths_file))
    found.results = {(pair.name, entry.name): PathResult(pair, entry.name) for entry in entries
                     for pair in pairs if pair.name in entry.pairs}
    if not found.results:
        raise PathError(f"{paths_file}: no logic path runs at the corners asked for")

    netlists, fresh = prepare(found, mission, whole, out)
    simulate(found, mission, whole, chains, netlists, workers)
    libraries = method_b_libraries(found, mission, settings, chains, out)
    time_all(found, chains, fresh, libraries, out, workers)
    check_direct(found, chains, fresh)
    method_c(found, chains, {}, out)
    gate(found)
    return found, chains


def report(study, chains):
    lines = ["# Logic paths of the timed-path gate", "",
             f"Each path is a chain of cells of one domain, each stage driving only the next stage's input. The last "
             f"drives one {INVERTER}, or a fan-out of {INVERTER} each loaded by one more. Other inputs hold their "
             f"non-controlling level. The input edge has a slew of {study.slew:g} ns.", "",
             "| Path | Stages | Load | Pairs |", "|---|---|---|---|"]
    for name, path in chains.items():
        pairs = sorted({pair for pair, key in study.results if key == name})
        lines.append(f"| {name} | {len(path.stages)} ({', '.join(dict.fromkeys(stage.cell for stage in path.stages))})"
                     f" | {f'{path.fanout} {path.load.cell}, each loaded' if path.fanout else path.load.cell} | "
                     f"{', '.join(pairs)} |")
    lines += ["", "## Gate", ""] + [f"- {line.removeprefix('paths: ')}" for line in gate_lines(study)]
    lines += ["", "| Estimate | Corner | Path | Edge | STA (ps) | SPICE (ps) | Error (%) |", "|---|---|---|---|---|---|---|"]
    for estimate, items in study.comparisons.items():
        for item in worst_by_path(items):
            lines.append(f"| {ESTIMATES[estimate]} | {item.corner} | {item.path} | {item.edge} | "
                         f"{item.sta * 1e3:.1f} | {item.spice * 1e3:.1f} | {item.error * 100:+.2f} |")
    lines += ["", "## Normalised delay", ""]
    for result in study.results.values():
        lines += ["```"] + error_lines(study, result) + ["```", ""]
    return "\n".join(lines) + "\n"


def write(study, chains, out):
    """CSV of every path, the gate's comparisons and the report."""
    out = Path(out)
    folder = out / "results" / FOLDER
    for result in study.results.values():
        build.write_file(folder / f"{result.name}.csv", curve_table(study, result))
    build.write_file(folder / "gate.csv", gate_table(study, column="path"))
    build.write_file(out / FOLDER / "report.md", report(study, chains))
