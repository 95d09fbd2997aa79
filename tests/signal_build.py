# ----------------------------------------------------------------------
# signal_build.py  Build that signals itself at a chosen point
# ----------------------------------------------------------------------

import logging
import os
import signal
import subprocess
import sys

from sidrift.__main__ import main

WRITTEN = "lo_0: 2 cells written"

name, trigger, *arguments = sys.argv[1:]
number = signal.Signals[name]
state = {"armed": False, "sent": False}
started = []


def send():
    state["sent"] = True
    os.kill(os.getpid(), number)


class Stream:
    """Standard error; with trigger "record" the signal comes while the record announcing lo_0 is written."""

    def write(self, text):
        if WRITTEN in text:
            state["armed"] = True
            if trigger == "record":
                send()
        return sys.stderr.write(text)

    def flush(self):
        sys.stderr.flush()


class Popen(subprocess.Popen):
    """With trigger "ngspice" the signal comes once the first ngspice after lo_0 has started."""

    def __init__(self, command, *rest, **options):
        super().__init__(command, *rest, **options)
        if "-b" not in command:
            return
        started.append(self)
        if trigger == "ngspice" and state["armed"] and not state["sent"]:
            send()


if trigger not in ("record", "ngspice"):
    sys.exit(f"trigger {trigger!r} is neither record nor ngspice")
subprocess.Popen = Popen
logging.basicConfig(level=logging.INFO, format="sidrift: %(message)s", stream=Stream())
status = main(arguments)

# Exit status of every ngspice run, in start order
print("ngspice", *[process.wait() for process in started])
sys.exit(status)
