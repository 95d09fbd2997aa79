# ----------------------------------------------------------------------
# gate.py  Timed-path gate against direct SPICE
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from .. import config, fit
from .chain import EDGES, PathError
from .crossing import finite


@dataclass(frozen=True)
class Comparison:
    estimate: str
    pair: str
    path: str
    time: str
    edge: str
    sta: float
    spice: float
    bound_pct: float

    @property
    def error(self):
        """Signed error of the estimate against direct SPICE, as a share."""
        return self.sta / self.spice - 1

    @property
    def share(self):
        return abs(self.error) * 100 / self.bound_pct

    @property
    def corner(self):
        return f"{self.pair}_{self.time}"

    def describe(self):
        return (f"{self.path} {self.edge} at {self.corner}: {self.sta * 1e3:.1f} ps against "
                f"{self.spice * 1e3:.1f} ps direct ({self.error * 100:+.2f} %)")


def compare(estimate, pair, path, time, sta, spice, bound_pct):
    """Both edges of one estimate at one mission corner against direct SPICE."""
    result = []
    for edge in EDGES:
        if edge not in sta or edge not in spice:
            raise PathError(f"{estimate} {path} at {pair}_{time}: no {edge} delay to compare")
        values = finite([sta[edge], spice[edge]], f"{estimate} {path} {edge} at {pair}_{time}")
        if values[1] <= 0:
            raise PathError(f"{path} {edge} at {pair}_{time}: direct delay {values[1]!r} is not positive")
        result.append(Comparison(estimate, pair, path, time, edge, values[0], values[1], bound_pct))
    return result


def worst(comparisons):
    """The comparison of largest share of the bound; the first of equals."""
    if not comparisons:
        raise PathError("no path was compared")
    return fit.largest(comparisons, lambda item: item.share, "path")


def worst_by_path(comparisons):
    """The worst comparison of each path, in the order the paths first appear."""
    names = dict.fromkeys(item.path for item in comparisons)
    return [worst([item for item in comparisons if item.path == name]) for name in names]


def misses(comparisons):
    return [item for item in comparisons if item.share > 1.0]


def path_bound(path):
    """The specification's bound on a whole timed path, in percent."""
    try:
        data = config.read_toml(path, ("unseen", "paths"), ("paths",))
    except config.ConfigError as error:
        raise PathError(str(error)) from None
    table = data["paths"]
    unknown = sorted(set(table) - {"delay_pct"})
    if unknown:
        raise PathError(f"{path}: unknown key {unknown[0]!r} in [paths]")
    value = table.get("delay_pct")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PathError(f"{path}: [paths] delay_pct must be a positive number, not {value!r}")
    return float(value)
