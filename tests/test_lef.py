# Macro abstract pins

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "layout" / "front_end.lef"
CASES = ROOT / "tests" / "cases"


class LefError(Exception):
    pass


def pin_settings(text):
    """{pin: (DIRECTION, USE)} of every PIN of a LEF macro, None where a pin lacks one."""
    pins = {}
    for match in re.finditer(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+(\S+)\s*$", text):
        name, body, end = match.groups()
        if end != name:
            raise LefError(f"PIN {name} closes as END {end}")
        body = re.sub(r"(?ms)^\s*PORT\s*$.*?^\s*END\s*$", "", body)
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        use = re.search(r"^\s*USE\s+(\w+)\s*;", body, re.M)
        pins[name] = (direction.group(1) if direction else None, use.group(1) if use else None)
    if not pins:
        raise LefError("no PIN in the LEF")
    return pins


def pins_table():
    """{pin: (DIRECTION, USE)} from the README's table of the macro's pins."""
    rows = re.findall(r"(?m)^\| (\w+) \| (?:top|bottom) \| Metal\d \| [\d.]+ \| (\w+) \| (\w+) \|$",
                      (ROOT / "README.md").read_text())
    if not rows:
        raise LefError("no pin rows in the README's pins table")
    return {name: (direction.upper(), use.upper()) for name, direction, use in rows}


def differences(found, wanted):
    lines = [f"{name}: missing" for name in wanted if name not in found]
    lines += [f"{name}: not in the pins table" for name in found if name not in wanted]
    lines += [f"{name}: {found[name]} against {wanted[name]}" for name in wanted
              if name in found and found[name] != wanted[name]]
    return lines


def test_every_pin_has_the_direction_and_use_of_the_table():
    print(f"reading {LEF.relative_to(ROOT)} against the README's pins table")
    assert LEF.is_file(), f"{LEF} is missing; run make lef"
    wanted = pins_table()
    print(f"  {len(wanted)} pins in the table")
    assert differences(pin_settings(LEF.read_text()), wanted) == []


def test_supplies_are_power_and_ground():
    wanted = pins_table()
    assert wanted["VDD"][1] == "POWER" and wanted["VDDL"][1] == "POWER" and wanted["VSS"][1] == "GROUND"


def test_a_pin_without_direction_or_use_is_found():
    print("reading a LEF whose VDDL has neither and whose VSS is a signal")
    found = pin_settings((CASES / "lef_pin_without_direction.lef").read_text())
    assert found["VDDL"] == (None, None)
    wanted = {"OUT": ("OUTPUT", "ANALOG"), "VDDL": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    assert differences(found, wanted) == [
        "VDDL: (None, None) against ('INOUT', 'POWER')",
        "VSS: ('INOUT', 'SIGNAL') against ('INOUT', 'GROUND')",
    ]


def test_a_pin_missing_from_the_lef_is_found():
    found = {"OUT": ("OUTPUT", "ANALOG")}
    assert differences(found, {"OUT": ("OUTPUT", "ANALOG"), "VSS": ("INOUT", "GROUND")}) == ["VSS: missing"]


@pytest.mark.parametrize("text", ["", "this is not a LEF\n", "  PIN OUT\n    DIRECTION OUTPUT ;\n  END VSS\n"])
def test_a_garbled_lef_is_refused(text):
    with pytest.raises(LefError):
        pin_settings(text)
