# ----------------------------------------------------------------------
# reports.py  Method B score reports and the left-out check
# ----------------------------------------------------------------------

import csv
import io
import math

from .. import pending
from .settings import FitError
from .scoring import worst, worst_capacitance, worst_leakage


def describe(entry):
    if entry.kind == "power":
        return (f"{entry.error:+.4f} uW of {entry.bound:g} uW at {entry.point} "
                f"({entry.predicted:.4f} against {entry.reference:.4f} uW)")
    percent = 100 * entry.error / abs(entry.reference) if entry.reference else math.inf
    return (f"{entry.error * 1e3:+.2f} ps ({percent:+.2f} %) at {entry.point}, {entry.pin} {entry.table}, "
            f"slew {entry.slew:g} ns, load {entry.load:g} pF ({entry.predicted * 1e3:.2f} against "
            f"{entry.reference * 1e3:.2f} ps)")


def score_table(scores):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["part", "class", "points", "kind", "share_of_bound", "error", "unit", "point", "pin", "table",
                     "slew_ns", "load_pf", "predicted", "reference", "bound"])
    for entry in scores:
        for points in ("all", "corners", "held"):
            for kind in ("delay", "slew", "power"):
                chosen = [item for item in entry.entries if item.kind == kind and (
                    points == "all" or (points == "held") == item.point.startswith("held_"))]
                top = worst(chosen)
                scale, unit = (1.0, "uW") if kind == "power" else (1e3, "ps")
                writer.writerow([entry.part, entry.cell_class, points, kind, f"{top.share:.4f}",
                                 f"{top.error * scale:.4f}", unit, top.point, top.pin, top.table, f"{top.slew:g}",
                                 f"{top.load:g}", f"{top.predicted * scale:.4f}", f"{top.reference * scale:.4f}",
                                 f"{top.bound * scale:.4f}"])
    return text.getvalue()


def error_table(scores):
    """Every compared entry of every part on its unseen points, for the study report's histograms."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["part", "class", "point", "kind", "table", "pin", "slew_ns", "load_pf", "predicted",
                     "reference", "error", "unit", "bound", "share_of_bound"])
    for entry in scores:
        for item in entry.entries:
            scale, unit = (1.0, "uW") if item.kind == "power" else (1e3, "ps")
            writer.writerow([entry.part, entry.cell_class, item.point, item.kind, item.table, item.pin,
                             f"{item.slew:g}", f"{item.load:g}", f"{item.predicted * scale:.4f}",
                             f"{item.reference * scale:.4f}", f"{item.error * scale:.4f}", unit,
                             f"{item.bound * scale:.4f}", f"{item.share:.4f}"])
    return text.getvalue()


def report(scores, settings, limits, left_out):
    lines = ["# Method B on unseen points", "",
             f"Degree {settings.degree}, of {settings.coordinate_degree[1]} in the stress-ratio coordinates for "
             f"one input and {settings.coordinate_degree[2]} for two. Training on the probability box's corners, "
             f"edge midpoints and centre at {len(settings.design_levels)} places in the dVref span and "
             f"{settings.samples} Halton draws per cell and pair, seed {settings.seed}. Bounds: "
             f"{limits.delay_pct:g} % or {limits.delay_ps:g} ps for delay and slew, "
             f"power {limits.power_uw['logic']:g} uW (logic) and {limits.power_uw['shifter']:g} uW (shifters). "
             "Power samples counts the training samples whose output returned within the study's window.", "",
             "| Part | Delay, share of bound | Slew, share of bound | Power error (uW) | Largest power change (uW) | "
             "Power bound (uW) | Power samples | Method A (s) | Method B (s) | Ratio | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in scores:
        delay, slew, power = (entry.worst(kind) for kind in ("delay", "slew", "power"))
        verdict = "pass" if entry.passed else ("miss, left out" if entry.part in left_out else "MISS")
        lines.append(f"| {entry.part} | {delay.share:.3f} | {slew.share:.3f} | {power.error:+.4f} | "
                     f"{entry.power_change:+.4f} | {power.bound:g} | {entry.power_samples} | {entry.method_a_s:.2f} | "
                     f"{entry.method_b_s * 1e6:.1f}e-6 | {entry.method_a_s / entry.method_b_s:.0f} | {verdict} |")
    lines += ["", "Worst entries:", ""]
    for entry in scores:
        for kind in ("delay", "slew", "power"):
            lines.append(f"- {entry.part} {kind}: {describe(entry.worst(kind))}")
    lines += ["", "Held-out samples at unequal probabilities:", ""]
    for entry in scores:
        for kind in ("delay", "slew", "power"):
            top = entry.worst(kind, "held_")
            lines.append(f"- {entry.part} {kind}: share {top.share:.3f}, {describe(top)}")
    lines += ["", "Leakage of every input state at the same points, fitted as the log of aged over fresh leakage. "
              "It is reported here and not gated; sign-off compares the written libraries' leakage with ngspice.",
              ""]
    for entry in scores:
        top = worst_leakage(entry.leakage)
        lines.append(f"- {entry.part}: worst factor {top.factor:.3f} at {top.point}, state {top.state} "
                     f"({top.predicted * 1e3:.4g} against {top.reference * 1e3:.4g} pW)")
    lines += ["", "Input pins' rise_capacitance and fall_capacitance at the same points, the charge up to the "
              "driver's delay threshold, fitted as the tables are. It is reported here and not gated; the timed-path "
              "gate's fan-out paths time method B's libraries with it, and sign-off checks it against the charge "
              "over the whole swing.", ""]
    for entry in scores:
        top = worst_capacitance(entry.capacitance)
        lines.append(f"- {entry.part}: worst {top.error_pct:+.2f} % at {top.point}, {top.pin} {top.edge} "
                     f"({top.predicted * 1e3:.4f} against {top.reference * 1e3:.4f} fF)")
    return "\n".join(lines) + "\n"


def pending_key(item):
    return f"method-b:left-out:{item}"


def check_left_out(settings, scores, pending_path):
    """Every left-out part misses and stands on the list; every other part passes."""
    problems = []
    try:
        listed = {":".join(parts) for _, parts, _ in pending.rows(pending_path)}
    except pending.PendingError as error:
        raise FitError(str(error)) from None
    for item in settings.left_out:
        if pending_key(item) not in listed:
            problems.append(f"{item} is left out in {settings.path} but {pending_key(item)} is not in {pending_path}")
    for entry in scores:
        if entry.part in settings.left_out:
            if entry.passed:
                problems.append(f"{entry.part} passes now; remove it from left_out and {pending_path}")
        else:
            for kind in ("delay", "slew", "power"):
                top = entry.worst(kind)
                if top.share > 1.0:
                    problems.append(f"{entry.part} {kind} misses the unseen-point bound ({top.share:.2f} of it): "
                                    f"{describe(top)}")
    return problems


def gate_summary(scores, left_out, pending_path):
    """The gate's last line, with the left-out parts counted and named apart from the passes."""
    scored = {entry.part for entry in scores}
    missed = [item for item in left_out if item in scored]
    passed = len(scored) - len(missed)
    line = f"method B: unseen-point gate passed on {passed} part{'' if passed == 1 else 's'}"
    if not missed:
        return f"{line}; none left out"
    return f"{line}; {len(missed)} left out and listed on {pending_path}: {', '.join(missed)}"
