# ----------------------------------------------------------------------
# mapping.py  Yosys mapping of the test design
# ----------------------------------------------------------------------

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .characterisation import readback, spice

ROOT     = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "synth" / "map.ys.in"
DESIGN   = ROOT / "tests" / "cases" / "alu74181.v"
TOP      = "alu74181"

SCRIPT   = "map.ys"
LOG      = "map.log"
SCRATCH  = "tmp"


class MappingError(Exception):
    pass


# ----------------------------------------------------------------------
# Liberty cells
# ----------------------------------------------------------------------

def library_cells(liberty):
    """Cell names of a Liberty file in file order, each with its dont_use flag."""
    liberty = Path(liberty)
    try:
        library = readback.read(liberty)
    except readback.ReadbackError as error:
        raise MappingError(str(error)) from None
    cells = {str(cell.args[0]): str(cell["dont_use"]).strip('"').lower() == "true"
             for cell in library.get_groups("cell")}
    if not cells:
        raise MappingError(f"{liberty}: holds no cells")
    return cells


# ----------------------------------------------------------------------
# Script and checks
# ----------------------------------------------------------------------

def fill(text, values, name):
    try:
        return spice.fill(text, values, TEMPLATE.name)
    except spice.SpiceError as error:
        raise MappingError(f"{name}: {error}") from None


def scan_log(text, liberty, top=TOP):
    """Fail on any warning line and on a missing statistics section."""
    warnings = list(dict.fromkeys(line.strip() for line in text.splitlines()
                                  if "Warning" in line))
    if warnings:
        raise MappingError(f"{liberty}: {len(warnings)} distinct warning lines, first: {warnings[0]}")

    start = text.rfind("Printing statistics.")
    if start < 0:
        raise MappingError(f"{liberty}: statistics section missing from the log")
    if f"Chip area for module '\\{top}':" not in text[start:]:
        raise MappingError(f"{liberty}: statistics section holds no chip area for {top}")


def netlist_cells(path, liberty, cells, top=TOP):
    """Count of each usable library cell in the mapped JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{liberty}: mapped netlist {path} missing")
    modules = json.loads(path.read_text()).get("modules", {})
    if top not in modules:
        raise MappingError(f"{liberty}: mapped netlist holds no module {top}")
    others = sorted(name for name, module in modules.items()
                    if name != top and not int(module.get("attributes", {}).get("blackbox", "0"), 2))
    if others:
        raise MappingError(f"{liberty}: mapped netlist is not flat, it also holds {', '.join(others)}")

    counts = {}
    for cell in modules[top].get("cells", {}).values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    foreign = sorted(kind for kind in counts if kind not in cells)
    if foreign:
        raise MappingError(f"{liberty}: mapped netlist holds cells not in the library: "
                           + ", ".join(f"{kind} x{counts[kind]}" for kind in foreign))
    barred = sorted(kind for kind in counts if cells[kind])
    if barred:
        raise MappingError(f"{liberty}: mapped netlist holds dont_use cells: "
                           + ", ".join(f"{kind} x{counts[kind]}" for kind in barred))
    if not counts:
        raise MappingError(f"{liberty}: mapped netlist holds no cells")
    return {cell: counts.get(cell, 0) for cell, dont_use in cells.items() if not dont_use}


# ----------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------

def map_design(liberty, folder, design=DESIGN, top=TOP):
    """Map the design onto one Liberty in folder; returns the count of each usable cell."""
    # Tool and inputs
    liberty = Path(liberty)
    folder = Path(folder)
    yosys = shutil.which("yosys")
    if not yosys:
        raise MappingError(f"{liberty}: yosys is not on PATH")
    if not liberty.is_file():
        raise MappingError(f"{liberty}: Liberty file not found")
    if not TEMPLATE.is_file():
        raise MappingError(f"{liberty}: script template {TEMPLATE} missing")
    cells = library_cells(liberty)

    # Script
    inputs = {"LIB": liberty.resolve(), "DESIGN": Path(design).resolve()}
    for key, path in inputs.items():
        if '"' in str(path) or "\n" in str(path):
            raise MappingError(f"{liberty}: {key} path {path} cannot be quoted in a Yosys script")
    netlist = f"{top}_mapped.v"
    report = f"{top}_mapped.json"
    script = fill(TEMPLATE.read_text(), dict(inputs, TOP=top, NETLIST=netlist, JSON=report), liberty)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / SCRATCH).mkdir(exist_ok=True)
    for name in (LOG, netlist, report):
        (folder / name).unlink(missing_ok=True)
    (folder / SCRIPT).write_text(script)

    # Run
    # Yosys's abc can hang when TERM is unset and TMPDIR is long. A TMPDIR
    # relative to the run folder stays short and keeps ABC's Liberty cache
    # private to this run.
    environment = dict(os.environ, TMPDIR=SCRATCH, YOSYS_MAX_THREADS="1")
    result = subprocess.run([yosys, "-q", "-l", LOG, "-s", SCRIPT], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log_path = folder / LOG
    log = log_path.read_text() if log_path.is_file() else ""
    output = result.stdout + result.stderr
    if result.returncode != 0:
        errors = [line.strip() for line in (output + log).splitlines() if "ERROR" in line]
        reason = errors[0] if errors else "no error line"
        raise MappingError(f"{liberty}: yosys exited with {result.returncode} ({reason}); see {log_path}")
    if not log:
        raise MappingError(f"{liberty}: yosys wrote no log to {log_path}")

    # Checks
    scan_log(log + "\n" + output, liberty, top)
    if not (folder / netlist).is_file():
        raise MappingError(f"{liberty}: mapped netlist {folder / netlist} missing")
    return netlist_cells(folder / report, liberty, cells, top)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sidrift.mapping", description="map the test ALU onto Liberty files")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, help="run folder (default: map beside each library folder)")
    arguments = parser.parse_args(argv)

    failed = 0
    for liberty in arguments.libraries:
        folder = (arguments.out or liberty.parent.parent / "map") / liberty.stem
        try:
            counts = map_design(liberty, folder)
        except MappingError as error:
            failed += 1
            print(f"{liberty.name:<24} FAIL  {error}")
            continue
        used = "  ".join(f"{cell} {count:4d}" for cell, count in counts.items())
        print(f"{liberty.name:<24} pass  {used}  total {sum(counts.values()):4d}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
