"""Kit rule file"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kiesa.kit import kit_root

SOURCES = ("magic", "device", "sum", "flag")


class RuleError(ValueError):
    """A rule file is missing, incomplete or garbled."""


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    kit_rule: str
    source: str
    about: str


class Rules:
    """The rules of one kit, in um, by name."""

    def __init__(self, kit, devices, rules):
        self.kit = kit
        self.devices = devices
        self.rules = rules

    def __getitem__(self, name):
        if name not in self.rules:
            raise RuleError(f"rule file has no rule {name}")
        return self.rules[name].value

    def nm(self, name):
        """Return a rule in whole nanometres."""
        return round(self[name] * 1000)


def read_rules(path, check_kit=True):
    """Read a rule file, refusing missing or non-numeric values."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no rule file at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path} is not valid TOML: {error}")

    # Kit
    kit = table.get("kit")
    if not isinstance(kit, str) or not kit:
        raise RuleError(f"{path} names no kit")
    if check_kit:
        try:
            kit_root(kit)
        except RuntimeError as error:
            raise RuleError(f"{path}: {error}")

    # Rules
    entries = table.get("rule")
    if not isinstance(entries, dict) or not entries:
        raise RuleError(f"{path} holds no [rule.*] table")
    rules = {}
    for name, entry in entries.items():
        value = entry.get("value") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{path}: rule {name} has no numeric value")
        if not math.isfinite(value) or value < 0:
            raise RuleError(f"{path}: rule {name} has value {value}")
        kit_rule = entry.get("kit_rule")
        if not isinstance(kit_rule, str) or not kit_rule.strip():
            raise RuleError(f"{path}: rule {name} names no kit rule")
        source = entry.get("source")
        if source not in SOURCES:
            raise RuleError(f"{path}: rule {name} has source {source!r}, not one of {SOURCES}")
        rules[name] = Rule(name, float(value), kit_rule, source, str(entry.get("about", "")))

    # Cell dimensions
    for name in ("d1", "d5", "d6"):
        if name not in rules:
            raise RuleError(f"{path} lacks the cell dimension {name}")
    return Rules(kit, list(table.get("devices", [])), rules)


def magic_statements(tech_text):
    """Return the DRC statements of a Magic technology file, one string each."""
    section = re.search(r"^drc\b(.*?)^end\b", tech_text, re.MULTILINE | re.DOTALL)
    if not section:
        raise RuleError("Magic technology file has no drc section")
    joined = re.sub(r"\\\n", " ", section.group(1))
    return [line.strip() for line in joined.splitlines()
            if line.strip() and not line.strip().startswith("#")]


def magic_values(statements, kit_rule):
    """Return the values in um that Magic statements give one kit rule."""
    values = set()
    for statement in statements:
        if f"({kit_rule})" not in statement:
            continue
        head = statement.split('"')[0]
        for number in re.findall(r"(?<![\w.])(\d+)(?![\w.])", head):
            values.add(int(number) / 1000)
    return values


def magic_flags(statements, kit_rule):
    """Return the Magic statements that forbid a shape outright under one kit rule."""
    return [statement for statement in statements
            if f"({kit_rule})" in statement and statement.split()[0] == "rect_only"]
