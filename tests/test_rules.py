"""Rule file tests"""

import re
from pathlib import Path

import pytest

from kiesa.kit import kit_root, magic_tech
from kiesa.rules import RuleError, magic_flags, magic_statements, magic_values, read_rules

ROOT = Path(__file__).resolve().parents[1]
RULE_FILE = ROOT / "rules" / "sky130_g5v0d10v5.toml"
CASES = ROOT / "tests" / "cases"


def test_rule_file_reads():
    print("reading the rule file")
    rules = read_rules(RULE_FILE)
    assert rules["d1"] == 0.5
    assert rules.nm("d5") == 280


def test_magic_rules_match_the_kit():
    rules = read_rules(RULE_FILE)
    statements = magic_statements(magic_tech().read_text())
    for rule in rules.rules.values():
        if rule.source != "magic":
            continue
        print(f"checking {rule.name} against {rule.kit_rule}")
        assert rule.value in magic_values(statements, rule.kit_rule), rule.name


def test_flags_match_the_kit():
    rules = read_rules(RULE_FILE)
    statements = magic_statements(magic_tech().read_text())
    for rule in rules.rules.values():
        if rule.source == "flag":
            print(f"checking {rule.name} against {rule.kit_rule}")
            assert rule.value == 0 and magic_flags(statements, rule.kit_rule), rule.name


def test_device_limits_match_the_kit():
    rules = read_rules(RULE_FILE)
    tcl = (kit_root() / "libs.tech" / "magic" / "sky130A.tcl").read_text()
    for device in rules.devices:
        print(f"checking the device limits of {device}")
        body = re.search(rf"proc sky130::{device}_defaults {{}} {{(.*?)\n}}", tcl, re.DOTALL)
        assert body, device
        for rule in rules.rules.values():
            if rule.source == "device":
                found = re.search(rf"\b{rule.kit_rule}\s+([\d.]+)", body.group(1))
                assert found and float(found.group(1)) == rule.value, rule.name


def test_sums_match_their_parts():
    rules = read_rules(RULE_FILE)
    parts = {rule.kit_rule: rule.value for rule in rules.rules.values()
             if rule.source in ("magic", "device")}
    for rule in rules.rules.values():
        if rule.source != "sum":
            continue
        expression = rule.kit_rule
        for kit_rule in sorted(parts, key=len, reverse=True):
            expression = expression.replace(kit_rule, repr(parts[kit_rule]))
        print(f"checking {rule.name} = {rule.kit_rule}")
        assert abs(eval(expression) - rule.value) < 1e-9, rule.name


def test_missing_value_fails():
    with pytest.raises(RuleError, match="d5 has no numeric value"):
        read_rules(CASES / "rules_missing_value.toml")


def test_non_numeric_value_fails():
    with pytest.raises(RuleError, match="d1 has no numeric value"):
        read_rules(CASES / "rules_text_value.toml")


def test_missing_cell_dimension_fails():
    with pytest.raises(RuleError, match="lacks the cell dimension d6"):
        read_rules(CASES / "rules_no_d6.toml")


def test_kit_not_installed_fails():
    with pytest.raises(RuleError, match="kit nokit is not installed"):
        read_rules(CASES / "rules_nokit.toml")


def test_missing_file_fails():
    with pytest.raises(RuleError, match="no rule file"):
        read_rules(CASES / "no_such_rules.toml")


def test_garbled_file_fails():
    with pytest.raises(RuleError, match="not valid TOML"):
        read_rules(CASES / "rules_garbled.toml")
