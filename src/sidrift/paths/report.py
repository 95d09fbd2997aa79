# ----------------------------------------------------------------------
# report.py  Path study tables, summary lines and report
# ----------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass
from pathlib import Path

from ..characterisation import build
from .chain import EDGES, INVERTER, LOAD_INPUTS, OTHER, PathError
from .crossing import MARGIN, YEAR, Span, describe_crossing, describe_span, resolved, span
from .gate import worst
from .study import ESTIMATES, STUDY_NS, PathResult, mean, normalised
from .timing import HAND_SUM_NS


def curve_table(study, result):
    """Delay, normalised delay and error against direct SPICE of every estimate at every time."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["time", "seconds", "years", "estimate", "rise_ps", "fall_ps", "delay_ps", "normalised",
                     "error_rise_pct", "error_fall_pct", "normalised_error_pct"])
    curves = {estimate: normalised(result, estimate, study.times) for estimate in result.delays}
    spice_delays = result.delays["spice"]
    for time in study.times:
        for estimate in ESTIMATES:
            values = result.delays.get(estimate, {}).get(time.label)
            if values is None:
                continue
            errors = ["", "", ""]
            if estimate != "spice":
                direct_run = spice_delays[time.label]
                errors = [f"{(values[edge] / direct_run[edge] - 1) * 100:.3f}" for edge in EDGES]
                errors.append(f"{(curves[estimate][time.label] / curves['spice'][time.label] - 1) * 100:.3f}")
            writer.writerow([time.label, f"{time.seconds:.0f}", f"{time.years:.6g}", estimate,
                             f"{values['rise'] * 1e3:.2f}", f"{values['fall'] * 1e3:.2f}",
                             f"{mean(values) * 1e3:.2f}", f"{curves[estimate][time.label]:.5f}", *errors])
    return text.getvalue()


def spans(study, result):
    """Crossing and range of every estimate that the path holds."""
    curves = {estimate: normalised(result, estimate, study.times) for estimate in result.delays}
    found = {}
    for estimate, curve in curves.items():
        times = [time for time in study.times if time.label in curve]
        errors = [curve[time.label] / curves["spice"][time.label] - 1 for time in times
                  if time.seconds > 0 and time.label in curves["spice"]]
        if not errors:
            raise PathError(f"{result.name}: {ESTIMATES[estimate]} shares no time with direct SPICE")
        found[estimate] = span([time.seconds for time in times], [curve[time.label] for time in times],
                               min(errors + [0.0]), max(errors + [0.0]), where=f"{result.name} {ESTIMATES[estimate]}")
    return found


@dataclass(frozen=True)
class CrossingRow:
    result: PathResult
    estimate: str
    span: Span = None
    close: tuple = ()
    missing: str = ""

    def describe(self):
        if self.span is None:
            return f"missing: {self.missing}"
        return (f"{describe_crossing(self.span.crossing, self.span.window)} (range {describe_span(self.span)}, "
                f"normalised error {self.span.least * 100:+.2f} to {self.span.largest * 100:+.2f} %)")


def crossing_rows(study):
    """Every estimate's crossing on every path, or the reason it is missing."""
    rows = []
    for result in study.results.values():
        found = spans(study, result)
        for estimate in ESTIMATES:
            if estimate in found:
                close = tuple(other for other in found if other != estimate
                              and not resolved(found[estimate], found[other]))
                rows.append(CrossingRow(result, estimate, found[estimate], close))
            elif estimate in result.missing:
                rows.append(CrossingRow(result, estimate, missing=result.missing[estimate]))
    return rows


def crossing_table(rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["pair", "shifter", "estimate", "crossing", "crossing_years", "range", "range_low_years",
                     "range_high_years", "least_normalised_error_pct", "largest_normalised_error_pct",
                     "not_resolved_from", "missing"])
    for row in rows:
        head = [row.result.pair.name, row.result.path, row.estimate]
        if row.span is None:
            writer.writerow(head + [""] * 8 + [row.missing])
            continue
        item = row.span
        low, high = item.interval
        writer.writerow(head + [describe_crossing(item.crossing, item.window),
                                "" if item.crossing.seconds is None else f"{item.crossing.seconds / YEAR:.6g}",
                                describe_span(item), f"{low / YEAR:.6g}",
                                "inf" if math.isinf(high) else f"{high / YEAR:.6g}", f"{item.least * 100:.3f}",
                                f"{item.largest * 100:.3f}", " ".join(row.close), ""])
    return text.getvalue()


def gate_table(study, column="shifter"):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["estimate", "corner", column, "edge", "sta_ps", "spice_ps", "error_pct", "share_of_bound",
                     "result"])
    for estimate, items in study.comparisons.items():
        for item in items:
            writer.writerow([estimate, item.corner, item.path, item.edge, f"{item.sta * 1e3:.2f}",
                             f"{item.spice * 1e3:.2f}", f"{item.error * 100:.3f}", f"{item.share:.4f}",
                             "miss" if item.share > 1 else "pass"])
    return text.getvalue()


def gate_lines(study):
    """One line per gated estimate: the count within the bound, the worst edge, and the paths not built."""
    lines = []
    for estimate, items in study.comparisons.items():
        missing = sorted({f"{result.path} at {result.pair.name} ({result.missing[estimate]})"
                          for result in study.results.values() if estimate in result.missing})
        if not items:
            if not missing:
                raise PathError(f"{ESTIMATES[estimate]}: no path was compared")
            lines.append(f"paths: {ESTIMATES[estimate]} built no path; not built: {'; '.join(missing)}")
            continue
        top = worst(items)
        count = sum(item.share <= 1 for item in items)
        corners = len({item.corner for item in items})
        lines.append(f"paths: {ESTIMATES[estimate]} within {study.bound_pct:g} % of direct SPICE on {count} of "
                     f"{len(items)} edges at {corners} corners; worst {top.describe()}"
                     + (f"; not built: {'; '.join(missing)}" if missing else ""))
    return lines


def error_lines(study, result):
    """Normalised delay of every estimate at every time, with its normalised error against direct SPICE."""
    curves = {estimate: normalised(result, estimate, study.times) for estimate in result.delays}
    chosen = [estimate for estimate in ESTIMATES if estimate in curves]
    lines = [f"{result.name}: normalised delay, and error against direct SPICE in %",
             f"  {'time':<6} {'years':>9} " + " ".join(f"{ESTIMATES[estimate]:>20}" for estimate in chosen)]
    for time in study.times:
        cells = []
        for estimate in chosen:
            value = curves[estimate].get(time.label)
            if value is None:
                cells.append(f"{'':>20}")
            elif estimate == "spice":
                cells.append(f"{value:>20.4f}")
            else:
                error = (value / curves["spice"][time.label] - 1) * 100
                cells.append(f"{value:>11.4f} ({error:+6.2f})")
        lines.append(f"  {time.label:<6} {time.years:>9.4g} " + " ".join(cells))
    for estimate, reason in result.missing.items():
        lines.append(f"  {ESTIMATES[estimate]} missing: {reason}")
    return lines


def check_lines(study):
    """The figures of the step's own checks, each against its limit."""
    lines = []
    if study.hand_sums:
        where, edge, sta, total = max(study.hand_sums, key=lambda item: abs(item[2] - item[3]))
        lines.append(f"OpenSTA against the hand sum of the library's stage delays, {len(study.hand_sums)} edges: "
                     f"largest difference {abs(sta - total) * 1e3:.4f} ps ({where}, {edge}), limit "
                     f"{HAND_SUM_NS * 1e3:g} ps.")
    if study.cell_sums:
        shares = [direct_delay / total - 1 for _, _, direct_delay, total in study.cell_sums]
        lines.append(f"Direct SPICE at t = 0 against the sum of the cells' own method A delays at the run's slews, "
                     f"{len(shares)} edges: {min(shares) * 100:+.2f} to {max(shares) * 100:+.2f} %, limit "
                     f"{study.cell_sum[0] * 100:+g} to {study.cell_sum[1] * 100:+g} %.")
    if study.study_taus:
        corner, run_, tau = max(study.study_taus, key=lambda item: abs(item[1] - item[2]))
        lines.append(f"{INVERTER} tau_prop of the grid's runs against the study tables at "
                     f"{len(study.study_taus)} mission corners: largest difference {abs(run_ - tau) * 1e3:.4f} ps "
                     f"({corner}), limit {STUDY_NS * 1e3:g} ps.")
    return lines


def report(study, rows):
    lines = ["# Path study", "",
             f"Ten {INVERTER} in the low domain drive each shifter, whose output drives a fixed load of "
             f"{LOAD_INPUTS} {INVERTER} inputs taken from the pair's t = 0 library "
             f"({', '.join(f'{pair} {load * 1e3:.3f} fF' for pair, load in study.loads.items())}). The input is the "
             f"tables' own input edge at {study.slew:g} ns. Normalised delay is the mean of the rise and fall path delays "
             f"over its own value at t = 0.", ""]
    lines += ["## Timed-path gate", ""] + [f"- {line.removeprefix('paths: ')}" for line in gate_lines(study)]
    lines += ["", "| Estimate | Corner | Shifter | Edge | STA (ps) | SPICE (ps) | Error (%) |",
              "|---|---|---|---|---|---|---|"]
    for estimate, items in study.comparisons.items():
        if items:
            top = worst(items)
            lines.append(f"| {ESTIMATES[estimate]} | {top.corner} | {top.path} | {top.edge} | "
                         f"{top.sta * 1e3:.1f} | {top.spice * 1e3:.1f} | {top.error * 100:+.2f} |")
    lines += ["", "## Checks", ""] + [f"- {line}" for line in check_lines(study)]
    lines += ["", "Direct SPICE at t = 0 against the sum of the cells' own method A delays at the run's slews, "
              "and against the sum of the other edge's tables:", "",
              "| Path | Edge | Direct (ps) | Sum (ps) | Above the sum (%) | Other edge's sum (ps) |",
              "|---|---|---|---|---|---|"]
    sums = {(where, edge): total for where, edge, _, total in study.cell_sums}
    for where, edge, direct_delay, total in study.cell_sums:
        other = sums[(where, OTHER[edge])]
        lines.append(f"| {where} | {edge} | {direct_delay * 1e3:.1f} | {total * 1e3:.1f} | "
                     f"{(direct_delay / total - 1) * 100:+.2f} | {other * 1e3:.1f} |")
    if rows is not None:
        lines += ["", "## Crossings of the margin", "",
                  f"First time at which each estimate's normalised delay reaches {MARGIN:.2f}, linear in log time "
                  "between the grid points around it. The range runs between the crossings of the estimate's "
                  "curve divided by 1 plus the least and by 1 plus the largest of its normalised errors against "
                  "direct SPICE, 0 included. Another estimate whose crossing lies inside the range is not resolved "
                  "from it.", "",
                  "| Pair | Shifter | Estimate | Crossing | Range | Normalised error (%) | Not resolved from |",
                  "|---|---|---|---|---|---|---|"]
        for row in rows:
            head = f"| {row.result.pair.name} | {row.result.path} | {ESTIMATES[row.estimate]} |"
            if row.span is None:
                lines.append(f"{head} missing: {row.missing} | | | |")
                continue
            lines.append(f"{head} {describe_crossing(row.span.crossing, row.span.window)} | "
                         f"{describe_span(row.span)} | {row.span.least * 100:+.2f} to {row.span.largest * 100:+.2f} | "
                         f"{', '.join(ESTIMATES[other] for other in row.close) or 'none'} |")
    else:
        lines += ["", "Crossing times are found on the log time grid of make study; this run holds the mission "
                  "times only."]
    lines += ["", "## Normalised delay", ""]
    for result in study.results.values():
        lines += ["```"] + error_lines(study, result) + ["```", ""]
    if study.sdc_warnings:
        first = sorted(study.sdc_warnings)[0]
        lines += [f"OpenSTA warned on reading the derate SDC of {', '.join(sorted(study.sdc_warnings))}; the first "
                  f"warning of {first} reads '{study.sdc_warnings[first][0]}'.", ""]
    return "\n".join(lines) + "\n"


def write(study, out):
    """CSV of every path, the crossings on the grid, the gate's comparisons and the report."""
    out = Path(out)
    folder = out / "results" / "path"
    for result in study.results.values():
        build.write_file(folder / f"{result.name}.csv", curve_table(study, result))
    rows = crossing_rows(study) if study.grid else None
    if rows is not None:
        build.write_file(folder / "crossings.csv", crossing_table(rows))
    build.write_file(folder / "gate.csv", gate_table(study))
    text = report(study, rows)
    build.write_file(out / "path" / "report.md", text)
    return rows
