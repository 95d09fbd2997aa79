# ----------------------------------------------------------------------
# spice.py  ngspice runs, deck templates and worker folders
# ----------------------------------------------------------------------

import logging
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .. import kit

ROOT = Path(__file__).resolve().parents[3]
DECKS = ROOT / "decks"

# The combined models need HSPICE compatibility; model checks are skipped
# because every model card is read on each load.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


log = logging.getLogger("sidrift")


class SpiceError(Exception):
    pass


class Stopped(Exception):
    pass


# The handler only records the signal and ends the live ngspice processes.
# Stopped is raised later, where results are awaited, because an exception
# raised from a handler is lost in any "except Exception" that it lands in
# (the logging module's error handler is one). The lock is reentrant
# because the handler runs on the main thread, which may already hold it.
stop_signal = None
_running = set()
_running_lock = threading.RLock()


def request_stop(signum, frame=None):
    """Handler of SIGTERM and SIGINT, which never raises."""
    global stop_signal
    if stop_signal is None:
        stop_signal = signum
    stop_all()


def check_stop():
    if stop_signal is not None:
        raise Stopped(f"stopped by signal {signal.Signals(stop_signal).name}")


def stop_all():
    """End every running ngspice process."""
    with _running_lock:
        for process in _running:
            process.terminate()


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


def pwl(points):
    """PWL source values of (time in s, volts) points."""
    return " ".join(f"{time:.9e} {volts:.9g}" for time, volts in points)


def models(kit_name, section):
    return "\n".join(kit.section_lines(kit_name, section))


def kit_file(kit_name, relative):
    path = kit.kit_root(kit_name) / relative
    if not path.is_file():
        raise SpiceError(f"kit {kit_name!r} has no {relative}")
    return path


def deck_values(cell, conditions, netlist_path):
    """Header values that every cell deck at a corner shares."""
    return {
        "cell": cell.name,
        "corner": conditions.corner,
        "models": conditions.models or models(conditions.kit, conditions.section),
        "netlist": netlist_path,
        "temp": conditions.temperature_c,
        "supplies": "\n".join(f"V{port} {port.lower()} 0 {conditions.rail(port):g}" for port in cell.supplies),
        "ports": " ".join(port.lower() for port in cell.ports),
    }


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def version():
    """ngspice's own name for its release, such as ngspice-45."""
    result = subprocess.run([ngspice(), "-v"], capture_output=True, text=True)
    found = re.search(r"\bngspice-[0-9][\w.+-]*", result.stdout + result.stderr)
    if result.returncode != 0 or not found:
        raise SpiceError(f"ngspice -v gave no version (exit {result.returncode})")
    return found.group(0)


def run(deck, folder, name):
    """Run one deck in batch mode in its folder and return the output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    check_stop()
    process = subprocess.Popen([ngspice(), "-b", deck_path.name], cwd=folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # A stop after the check above either finds this process in the set or is seen here
    with _running_lock:
        _running.add(process)
        if stop_signal is not None:
            process.terminate()
    try:
        output, _ = process.communicate()
    finally:
        with _running_lock:
            _running.discard(process)
    check_stop()
    (folder / f"{name}.log").write_text(output)
    if process.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {process.returncode}; see {folder / (name + '.log')}")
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
        check_stop()
        folder = self.folders.get()
        try:
            return job(folder)
        finally:
            self.folders.put(folder)

    def each(self, jobs, labels=None, step="jobs"):
        """Yield (index, result, error) of callables job(folder) as each finishes.

        With labels, one progress line per finished job goes to the log.
        A stop is raised here as Stopped, before the next result is handed
        on, and the queued jobs are dropped.
        """
        jobs = list(jobs)
        start = time.monotonic()
        done = 0
        pool = ThreadPoolExecutor(max(1, min(self.count, len(jobs))))
        try:
            futures = {pool.submit(self._call, job): index for index, job in enumerate(jobs)}
            for future in as_completed(futures):
                check_stop()
                index = futures[future]
                error = future.exception()
                done += 1
                if labels is not None:
                    minutes, seconds = divmod(int(time.monotonic() - start), 60)
                    verdict = "failed" if error else "done"
                    log.info("%s %d/%d  %s %s  %d:%02d", step, done, len(jobs), labels[index], verdict,
                             minutes, seconds)
                yield index, (None if error else future.result()), error
            check_stop()
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            stop_all()
            raise
        pool.shutdown(wait=True)

    def map(self, jobs, labels=None, step="jobs"):
        """Run callables job(folder) and return their results in order; the first failure is raised."""
        jobs = list(jobs)
        results = [None] * len(jobs)
        for index, result, error in self.each(jobs, labels, step):
            if error is not None:
                raise error
            results[index] = result
        return results
