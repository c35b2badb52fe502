"""Known misses from the pending list"""

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def read_known_misses(path=PENDING):
    """Return {test name: reason} from the kiesa: rows of the pending list."""
    misses = {}
    if not path.is_file():
        raise FileNotFoundError(f"no pending list at {path}")
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith("kiesa:"):
            if not reason.strip():
                raise ValueError(f"pending row {key} gives no reason")
            misses[key[len("kiesa:"):]] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = read_known_misses()
    for item in items:
        name = item.nodeid.split("::", 1)[-1]
        reason = misses.get(name) or misses.get(item.nodeid)
        if reason:
            item.add_marker(pytest.mark.xfail(reason=f"known miss: {reason}", strict=False))


def pytest_terminal_summary(terminalreporter):
    misses = read_known_misses()
    if misses:
        terminalreporter.write_line("known misses listed in signoff/pending:")
        for name, reason in misses.items():
            terminalreporter.write_line(f"  {name}: {reason}")
