"""Known-miss reading tests"""

from pathlib import Path

import pytest

from conftest import read_known_misses

CASES = Path(__file__).resolve().parent / "cases"


def test_kiesa_rows_become_known_misses():
    print("reading a pending list with kiesa and sign-off rows")
    misses = read_known_misses(CASES / "pending_mixed.txt")
    assert misses == {"test_one": "the first reason", "test_two": "the second reason"}


def test_row_without_reason_fails():
    with pytest.raises(ValueError, match="kiesa:test_bare gives no reason"):
        read_known_misses(CASES / "pending_no_reason.txt")


def test_missing_pending_list_fails():
    with pytest.raises(FileNotFoundError, match="no pending list"):
        read_known_misses(CASES / "no_such_pending.txt")
