"""ngspice runs through spicelib"""

import math
import os
import re
import subprocess
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from kiesa.kit import model_library

# Same start-up as the kit's spinit, with one thread a run
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SimulationError(RuntimeError):
    """An ngspice run failed or wrote no result."""


# Variables that sign-off sets for a bench's command, and how each is read
PATHS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
NUMBERS = ("SIGNOFF_VDD", "SIGNOFF_TEMP")


def bench_environment(script, names, environment=None):
    """The sign-off variables that a bench's command needs, or an exit with what is wrong.

    Paths come back resolved, the supply and the temperature as finite
    numbers, the supply above zero, and any other variable as its text.
    """
    environment = os.environ if environment is None else environment
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise SystemExit(f"{script}: {' and '.join(missing)} must be set")
    values = {}
    for name in names:
        text = environment[name]
        if name in PATHS:
            values[name] = Path(text).resolve()
        elif name in NUMBERS:
            try:
                number = float(text)
            except ValueError:
                raise SystemExit(f"{script}: {name} is {text!r}, not a number") from None
            if not math.isfinite(number) or (name == "SIGNOFF_VDD" and number <= 0):
                raise SystemExit(f"{script}: {name} is {text!r}")
            values[name] = number
        else:
            values[name] = text
    return values


def library_line(process, kit=None):
    """Return the .lib line that loads one process corner."""
    return f".lib {model_library(kit)} {process}"


def run_deck(deck, folder, name="deck"):
    """Run one deck in batch ngspice and return its raw file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.spice"
    netlist.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Run with one OpenMP thread
    previous = os.environ.get("OMP_NUM_THREADS")
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        code = NGspiceSimulator.run(netlist.name, cwd=folder, exe_log=True)
    finally:
        if previous is None:
            os.environ.pop("OMP_NUM_THREADS", None)
        else:
            os.environ["OMP_NUM_THREADS"] = previous

    # Check the log and the raw file
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)
              and "no error" not in line.lower()]
    raw = folder / f"{name}.raw"
    if code != 0 or errors or not raw.exists():
        detail = "; ".join(errors[:3]) or f"exit code {code}"
        raise SimulationError(f"ngspice run {netlist} failed: {detail}")
    return raw


def start_ngspice(path, folder):
    """Start one deck in batch ngspice in folder, one thread, with its log beside it."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{Path(path).stem}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", Path(path).name], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT,
                                   env=os.environ | {"OMP_NUM_THREADS": "1"})
    return process, log


def finish_ngspice(process, log):
    """Wait for a started run and fail on its exit code or any error line of its log."""
    code = process.wait()
    text = Path(log).read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if code != 0 or errors:
        raise RuntimeError(f"ngspice {Path(log).stem} failed: {'; '.join(errors[:2]) or code}")


def run_ngspice(path, folder):
    """Run one deck in batch ngspice, one thread, and fail on any error."""
    finish_ngspice(*start_ngspice(path, folder))


def read_raw(raw_file):
    """Return every trace of every step of a raw file as arrays."""
    raw = RawRead(str(raw_file), verbose=False)
    traces = {}
    for trace_name in raw.get_trace_names():
        traces[trace_name.lower()] = raw.get_trace(trace_name).get_wave(0)
    return traces
