"""Sign-off variables of a bench's command"""

from pathlib import Path

import pytest

from kiesa.sim import bench_environment

NAMES = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
GOOD = {"SIGNOFF_DIR": "run", "SIGNOFF_VDD": "2.5", "SIGNOFF_TEMP": "-40",
        "SIGNOFF_CORNER": "ss_2v5_m40c"}


def test_variables_are_read():
    print("reading a bench's variables")
    values = bench_environment("bench.py", NAMES, GOOD)
    assert values["SIGNOFF_DIR"] == Path("run").resolve()
    assert values["SIGNOFF_VDD"] == 2.5
    assert values["SIGNOFF_TEMP"] == -40.0
    assert values["SIGNOFF_CORNER"] == "ss_2v5_m40c"


@pytest.mark.parametrize("name", NAMES)
def test_a_missing_variable_fails(name):
    environment = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(SystemExit, match=f"bench.py: {name} must be set"):
        bench_environment("bench.py", NAMES, environment)


@pytest.mark.parametrize("name, text", [("SIGNOFF_VDD", "2.5 V"), ("SIGNOFF_VDD", "0"),
                                        ("SIGNOFF_VDD", "-0.01"), ("SIGNOFF_VDD", "nan"),
                                        ("SIGNOFF_TEMP", "inf"), ("SIGNOFF_TEMP", "hot")])
def test_a_garbled_number_fails(name, text):
    with pytest.raises(SystemExit, match=name):
        bench_environment("bench.py", NAMES, GOOD | {name: text})


def test_a_supply_just_above_zero_is_read():
    assert bench_environment("bench.py", NAMES, GOOD | {"SIGNOFF_VDD": "0.01"})[
        "SIGNOFF_VDD"] == 0.01
