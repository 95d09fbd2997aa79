# ----------------------------------------------------------------------
# sta.py  OpenSTA paths, limits and power on each library
# ----------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .characterisation import readback

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "library_checks.tcl"
TOP    = "library_checks"

NETLIST     = f"{TOP}.v"
CONSTRAINTS = "constraints.tcl"
RUN         = "run.tcl"
LOG         = "sta.log"

# Every input toggles 0.2 times per ns at 50 % duty, the reference workload
DENSITY = 0.2
DUTY    = 0.5

# Each output is loaded 1 ppm under its max_capacitance. OpenSTA holds both
# numbers in single precision, and the same decimal can come out a unit in
# the last place above the limit (0.036 pF reads 0.0360000022 against
# 0.0359999985), which fails a load that equals its limit.
LOAD_SHARE = 1 - 1e-6

SECTIONS = ("checks", "limits", "power", "instance_power")
CHECKS   = {"max slew": "slew", "max capacitance": "capacitance"}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA prints "Warning 366: ...", "Error: ..." and "Critical 226 ..."
MESSAGE = re.compile(r"^\s*(warning|error|critical|fatal)\b|\b(warning|error|critical)( \d+)?:",
                     re.IGNORECASE)
LIMIT_ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((VIOLATED|MET)\)$")
POWER_ROW = re.compile(rf"^({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)$")
TOTAL_ROW = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s")
ARRIVAL   = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
ENDPOINT  = re.compile(r"^Endpoint: (\S+) \(output port\)$")


class StaError(Exception):
    pass


# ----------------------------------------------------------------------
# Library cells and limits
# ----------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    slew: float

    def port(self, pin):
        return f"{self.name}_{pin}"


def library_cells(liberty):
    """Every cell with its input pins, each output's max_capacitance and its largest slew."""
    liberty = Path(liberty)
    try:
        library = readback.read(liberty)
    except readback.ReadbackError as error:
        raise StaError(str(error)) from None

    cells = []
    for group in library.get_groups("cell"):
        name = str(group.args[0])
        where = f"{liberty.name}/{name}"
        inputs, outputs, slews = [], {}, []
        for pin in group.get_groups("pin"):
            pin_name = str(pin.args[0])
            direction = readback.attribute_value(pin, "direction")
            if not IDENTIFIER.match(name) or not IDENTIFIER.match(pin_name):
                raise StaError(f"{where}/{pin_name}: not a plain Verilog name")
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                limit = readback.attribute_value(pin, "max_capacitance")
                if limit is None:
                    raise StaError(f"{where}/{pin_name}: output has no max_capacitance")
                outputs[pin_name] = float(limit)
                for timing in pin.get_groups("timing"):
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        for table in timing.get_groups(kind):
                            try:
                                slews += readback.index(library, table, "index_1")
                            except readback.ReadbackError as error:
                                raise StaError(f"{where}: {error}") from None
            else:
                raise StaError(f"{where}/{pin_name}: direction {direction} is not checked")
        if not inputs or not outputs:
            raise StaError(f"{where}: needs an input and an output pin")
        if not slews:
            raise StaError(f"{where}: no timing table gives a slew index")
        cells.append(Cell(name, inputs, outputs, max(slews)))
    if not cells:
        raise StaError(f"{liberty}: holds no cells")
    return cells


# ----------------------------------------------------------------------
# Netlist and constraints
# ----------------------------------------------------------------------

def netlist(cells, top=TOP):
    """One instance of every cell, each pin on a top-level port of its own."""
    ports = [cell.port(pin) for cell in cells for pin in cell.inputs + list(cell.outputs)]
    lines = [f"module {top} ({', '.join(ports)});"]
    for cell in cells:
        lines += [f"  input {cell.port(pin)};" for pin in cell.inputs]
        lines += [f"  output {cell.port(pin)};" for pin in cell.outputs]
    for cell in cells:
        connections = ", ".join(f".{pin}({cell.port(pin)})" for pin in cell.inputs + list(cell.outputs))
        lines.append(f"  {cell.name} u_{cell.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def constraints(cells, slew=None, load=None, density=DENSITY, duty=DUTY):
    """Input slews, output loads and input activity.

    By default every input gets the largest slew of its cell's index and every
    output its own max_capacitance (LOAD_SHARE), the corner where the limits
    are held. slew can be a (rise, fall) pair and load a number, both in
    library units.
    """
    lines = []
    for cell in cells:
        for pin in cell.inputs:
            port = cell.port(pin)
            if slew is None:
                lines.append(f"set_input_transition {cell.slew!r} [get_ports {port}]")
            else:
                lines.append(f"set_input_transition -rise {slew[0]!r} [get_ports {port}]")
                lines.append(f"set_input_transition -fall {slew[1]!r} [get_ports {port}]")
        for pin, limit in cell.outputs.items():
            value = limit * LOAD_SHARE if load is None else load
            lines.append(f"set_load -pin_load {value!r} [get_ports {cell.port(pin)}]")
    lines.append(f"set_power_activity -input -density {density!r} -duty {duty!r}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Log scan
# ----------------------------------------------------------------------

@dataclass
class Limit:
    check: str
    pin: str
    limit: float
    value: float
    slack: float
    status: str

    def line(self):
        quantity = CHECKS[self.check]
        unit = "ns" if quantity == "slew" else "pF"
        return (f"{self.check} at {self.pin}: {quantity} {self.value:g} {unit} against limit "
                f"{self.limit:g} {unit}, slack {self.slack:g} ({self.status})")


def least_slack(rows, check):
    """Row of the given check with the least slack."""
    candidates = [row for row in rows if row.check == check]
    return min(candidates, key=lambda row: row.slack) if candidates else None


@dataclass
class Report:
    paths: dict = field(default_factory=dict)
    limits: list = field(default_factory=list)
    violations: list = field(default_factory=list)
    power: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)


def sections(text):
    """Lines between each pair of markers; a section without its end is left out."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("@@ begin "):
            current = line[len("@@ begin "):].strip()
            lines = []
        elif line.startswith("@@ end ") and current == line[len("@@ end "):].strip():
            found[current] = lines
            current = None
        elif current is not None:
            lines.append(line)
    return found


def _limit_rows(lines, name, failures):
    rows = []
    check = None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or text.startswith("Pin "):
            continue
        if text in CHECKS:
            check = text
            continue
        match = LIMIT_ROW.match(text)
        if not match or check is None:
            failures.append(f"{name} section: unparsed line '{text}'")
            continue
        pin, limit, value, slack, status = match.groups()
        rows.append(Limit(check, pin, float(limit), float(value), float(slack), status))
    return rows


def _power(values):
    return dict(zip(("internal", "switching", "leakage", "total"), (float(value) for value in values)))


def scan_log(text, cells):
    """Parsed reports of one sta log and a line for every failure found in it."""
    report = Report()
    failures = [f"sta said: {line.strip()}" for line in text.splitlines() if MESSAGE.search(line)]

    found = sections(text)
    for name in SECTIONS:
        if name not in found:
            failures.append(f"{name} section missing from the log")
    if "@@ done" not in text.splitlines():
        failures.append("the script did not reach its end")

    # Paths
    outputs = {cell.port(pin) for cell in cells for pin in cell.outputs}
    if "checks" in found:
        endpoint = None
        for line in found["checks"]:
            if match := ENDPOINT.match(line.strip()):
                endpoint = match.group(1)
            elif (match := ARRIVAL.match(line)) and endpoint is not None:
                report.paths[endpoint] = float(match.group(1))
                endpoint = None
        for port in sorted(outputs - set(report.paths)):
            failures.append(f"checks section holds no path to {port}")

    # Limits
    if "limits" in found:
        report.limits = _limit_rows(found["limits"], "limits", failures)
        checked = {(row.check, row.pin) for row in report.limits}
        for cell in cells:
            for pin in cell.outputs:
                for check in CHECKS:
                    if (check, f"u_{cell.name}/{pin}") not in checked:
                        failures.append(f"limits section holds no {check} check of u_{cell.name}/{pin}")
        report.violations = [row for row in report.limits if row.status == "VIOLATED"]
        failures += [row.line() for row in report.violations]

    # Power
    if "power" in found:
        totals = [match for line in found["power"] if (match := TOTAL_ROW.match(line.strip()))]
        if len(totals) != 1:
            failures.append(f"power section holds {len(totals)} total lines, not one")
        else:
            report.power = _power(totals[0].groups())
            if report.power["internal"] == 0:
                failures.append("power section: internal power is zero, so no power table was used")
    if "instance_power" in found:
        for line in found["instance_power"]:
            if match := POWER_ROW.match(line.strip()):
                report.instances[match.group(5)] = _power(match.groups()[:4])
        for cell in cells:
            instance = f"u_{cell.name}"
            if instance not in report.instances:
                failures.append(f"instance_power section holds no row for {instance}")
            elif report.instances[instance]["internal"] == 0:
                failures.append(f"instance_power section: {instance} has no internal power")
    return report, failures


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def _quoted(path, liberty):
    text = str(Path(path).resolve())
    if any(character in text for character in "{}\\\n"):
        raise StaError(f"{liberty}: path {text} cannot be quoted in Tcl")
    return "{" + text + "}"


def run(liberty, folder, slew=None, load=None, density=DENSITY, duty=DUTY):
    """Run the checks on one library in folder; returns the report and its failures."""
    liberty = Path(liberty)
    folder = Path(folder)
    sta = shutil.which("sta")
    if not sta:
        raise StaError(f"{liberty}: sta is not on PATH")
    if not SCRIPT.is_file():
        raise StaError(f"{liberty}: script {SCRIPT} missing")
    cells = library_cells(liberty)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG).unlink(missing_ok=True)
    (folder / NETLIST).write_text(netlist(cells))
    (folder / CONSTRAINTS).write_text(constraints(cells, slew, load, density, duty))
    (folder / RUN).write_text("\n".join([
        f"set liberty_file {_quoted(liberty, liberty)}",
        f"set netlist_file {NETLIST}",
        f"set top {TOP}",
        f"set constraints_file {CONSTRAINTS}",
        f"source {_quoted(SCRIPT, liberty)}",
    ]) + "\n")

    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", RUN], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path = folder / LOG
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        messages = [line.strip() for line in result.stdout.splitlines() if MESSAGE.search(line)]
        reason = messages[0] if messages else "no error line"
        raise StaError(f"{liberty}: sta exited with {result.returncode} ({reason}); see {log_path}")
    return scan_log(result.stdout, cells)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sidrift.sta",
                                     description="OpenSTA paths, limits and power on Liberty files")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, help="run folder (default: sta beside each library folder)")
    arguments = parser.parse_args(argv)

    failed = 0
    for liberty in arguments.libraries:
        folder = (arguments.out or liberty.parent.parent / "sta") / liberty.stem
        try:
            report, failures = run(liberty, folder)
        except StaError as error:
            failed += 1
            print(f"{liberty.name:<24} FAIL  {error}")
            continue
        if failures:
            failed += 1
            for failure in failures:
                print(f"{liberty.name:<24} FAIL  {failure}")
            continue
        power = report.power
        slew = least_slack(report.limits, "max slew")
        load = least_slack(report.limits, "max capacitance")
        print(f"{liberty.name:<24} pass  {len(report.paths)} paths  "
              f"internal {power['internal']:.4g} W  switching {power['switching']:.4g} W  "
              f"leakage {power['leakage']:.4g} W  least slack: slew {slew.slack:g} ns at {slew.pin}, "
              f"load {load.slack:g} pF at {load.pin}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
