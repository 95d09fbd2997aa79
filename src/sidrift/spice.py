# ----------------------------------------------------------------------
# spice.py  ngspice runs, deck templates and worker folders
# ----------------------------------------------------------------------

import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "decks"

# The combined models need HSPICE compatibility; model checks are skipped
# because every model card is read on each load.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(Exception):
    pass


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise SpiceError(f"deck template {path} is missing")
    return path.read_text()


def fill(text, values, name="deck"):
    """Replace every {{key}}; a key left over or not used is an error."""
    used = set()

    def replace(match):
        key = match.group(1)
        if key not in values:
            raise SpiceError(f"{name}: no value for {{{{{key}}}}}")
        used.add(key)
        return str(values[key])

    result = re.sub(r"\{\{(\w+)\}\}", replace, text)
    unused = set(values) - used
    if unused:
        raise SpiceError(f"{name}: values not used: {', '.join(sorted(unused))}")
    return result


def models(kit_name, section):
    return "\n".join(kit.section_lines(kit_name, section))


def deck_values(cell, conditions, netlist_path):
    """Header values that every cell deck at a corner shares."""
    return {
        "cell": cell.name,
        "corner": conditions.corner,
        "models": models(conditions.kit, conditions.section),
        "netlist": netlist_path,
        "temp": conditions.temperature_c,
        "vddl": conditions.vddl,
        "vddh": conditions.vddh,
        "ports": " ".join(port.lower() for port in cell.ports),
    }


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def run(deck, folder, name):
    """Run one deck in batch mode in its folder and return the output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice(), "-b", deck_path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}; see {folder / (name + '.log')}")
    return output


def errors(output):
    return [line.strip() for line in output.splitlines()
            if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or " failed!" in line]


def tagged(output, tag):
    """Lines printed with echo that start with the tag, split in words."""
    return [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [tag]]


class Workers:
    """A fixed set of run folders; each thread owns one while it runs a job."""

    def __init__(self, root, count=None):
        self.count = count or len(os.sched_getaffinity(0))
        self.root = Path(root)
        self.folders = queue.Queue()
        for index in range(self.count):
            self.folders.put(self.root / f"worker{index}")

    def _call(self, job):
        folder = self.folders.get()
        try:
            return job(folder)
        finally:
            self.folders.put(folder)

    def map(self, jobs):
        """Run callables job(folder) and return their results in order."""
        jobs = list(jobs)
        if self.count == 1 or len(jobs) <= 1:
            return [self._call(job) for job in jobs]
        with ThreadPoolExecutor(self.count) as pool:
            return list(pool.map(self._call, jobs))
