"""ngspice runs through spicelib"""

import os
import re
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


def read_raw(raw_file):
    """Return every trace of every step of a raw file as arrays."""
    raw = RawRead(str(raw_file), verbose=False)
    traces = {}
    for trace_name in raw.get_trace_names():
        traces[trace_name.lower()] = raw.get_trace(trace_name).get_wave(0)
    return traces
