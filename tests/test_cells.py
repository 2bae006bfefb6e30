# Cell netlist rules

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

PORTS = {
    "bias_mirrors": "NBIAS PDH VDD VSS",
    "diff_pair": "G1 G2 A B MG NBIAS VDD VSS",
    "second_stage": "OUT1 OUT NBIAS PDL VDD VSS",
    "feedback_array": "BRP BRN VP VN OUT REF VSS",
    "trim_ladder": "D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 H HB VREFH VREFL REF VDD VSS",
    "strongarm_latch": "INP INN CLK Q QB VDD VSS",
    "input_short": "BRP BRN EN ENB VDD VSS",
    "level_up": "A Y YB VDDL VDD VSS",
    "level_down": "A Y VDDL VSS",
    "chopper_in": "VP VN G1 G2 P1 P1B P2 P2B VDD VSS",
    "chopper_load": "A B MG OUT1 P1B P2B VDD VSS",
    "chop_clock": "CK CKB P1 P1B P2 P2B VDD VSS",
}
HV_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "cparasitic"}
LV_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("as", "ad", "ps", "pd")


def statements(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = [re.sub(r"\s\$\s.*$|;.*$", "", line).rstrip() for line in text.splitlines()]
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    return "\n".join(lines).replace("\n+", " ").splitlines()


def scopes(text):
    """{subcircuit name, or None for the top level: (ports, [instance words])} of a netlist."""
    found, inside = {None: ("", [])}, None
    for line in statements(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1]
            found[inside] = (" ".join(word for word in words[2:] if "=" not in word), [])
        elif first == ".ends":
            inside = None
        elif first[0] in "xmrcv":
            found[inside][1].append(words)
    return found


def subcircuits(text):
    """{name: (ports, [instance words])} of a netlist."""
    return {name: part for name, part in scopes(text).items() if name is not None}


def faults(text, name, allowed):
    """Every break of the cell rules in one cell's netlist."""
    found = []
    parts = subcircuits(text)
    if list(parts) != [name]:
        return [f"defines {list(parts)}, not exactly {name}"]
    ports, instances = parts[name]
    if ports != PORTS[name]:
        found.append(f"ports '{ports}', expected '{PORTS[name]}'")
    for words in instances:
        model = next(word for word in reversed(words) if "=" not in word)
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        if words[0][0].lower() != "x" or model not in allowed:
            found.append(f"{words[0]}: {model} is not an allowed kit device here")
        if "m" in values:
            found.append(f"{words[0]}: m= shares one mismatch draw, repeat the device")
        if model.startswith("sg13_") and not all(key in values for key in JUNCTIONS):
            found.append(f"{words[0]}: junction areas as, ad, ps and pd are not all given")
    return found


def allowed_devices(name):
    return HV_DEVICES | LV_DEVICES if name == "level_up" else HV_DEVICES


@pytest.mark.parametrize("name", sorted(PORTS))
def test_cell_keeps_the_rules(name):
    path = ROOT / "cells" / f"{name}.sp"
    assert path.is_file(), f"{path} is missing"
    print(f"checking {path.name}")
    assert faults(path.read_text(), name, allowed_devices(name)) == []


def drawn_cells():
    """Cells that signoff/lervane.toml simulates from their layouts."""
    config = tomllib.loads((ROOT / "signoff" / "lervane.toml").read_text())
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


def test_every_cell_is_drawn():
    print("every cell of the front end and the assembled macro have their layout keys")
    assert drawn_cells() == sorted([*PORTS, "front_end"])


@pytest.mark.parametrize("name", sorted(PORTS))
def test_drawn_cell_has_no_wire_estimate(name):
    print(f"{name}: drawn, so its wiring comes from the extraction and not from cparasitic")
    assert name in drawn_cells()
    _, instances = subcircuits((ROOT / "cells" / f"{name}.sp").read_text())[name]
    assert not [words[0] for words in instances if "cparasitic" in words]


def test_front_end_has_no_wire_estimate():
    _, instances = subcircuits((ROOT / "cells" / "front_end.sp").read_text())["front_end"]
    print("front_end is drawn, so the wires between its blocks come from the extraction")
    assert not [words[0] for words in instances if "cparasitic" in words]


def test_front_end_joins_every_cell():
    parts = subcircuits((ROOT / "cells" / "front_end.sp").read_text())
    used = {words[-1] for words in parts["front_end"][1] if "=" not in words[-1]}
    print(f"front_end uses {len(used)} cells")
    assert set(PORTS) <= used


def test_feedback_units_match_the_ladder():
    def units(name):
        text = (ROOT / "cells" / f"{name}.sp").read_text()
        return {tuple(word for word in words if word.startswith(("w=", "l="))) for words in subcircuits(text)[name][1] if "rppd" in words}

    array, ladder = units("feedback_array"), units("trim_ladder")
    print(f"rppd sizes: array {sorted(array)}, ladder {sorted(ladder)}")
    assert ladder and ladder <= array


@pytest.mark.parametrize("case, expected", [
    ("cell_with_multiplier.sp", "m= shares one mismatch draw"),
    ("cell_without_junctions.sp", "junction areas"),
    ("cell_with_lv_device.sp", "not an allowed kit device"),
    ("cell_with_wrong_ports.sp", "ports"),
])
def test_rules_catch_a_bad_cell(case, expected):
    path = CASES / case
    assert path.is_file(), f"{path} is missing"
    print(f"checking planted case {case}")
    found = faults(path.read_text(), "level_down", HV_DEVICES)
    assert any(expected in fault for fault in found), found


def test_rules_refuse_a_garbled_file():
    found = faults("this is not a netlist\n", "level_down", HV_DEVICES)
    assert found and "not exactly level_down" in found[0]


def test_feedback_array_is_its_writer_output():
    import importlib.util

    spec = importlib.util.spec_from_file_location("feedback_array", ROOT / "cells" / "feedback_array.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    print("comparing cells/feedback_array.sp with its writer")
    assert writer.netlist() == (ROOT / "cells" / "feedback_array.sp").read_text()


def instance(words):
    """(nets, cell, parameters) of one instance line, with ground as VSS."""
    nets = [word for word in words[1:] if "=" not in word]
    values = tuple(word for word in words[1:] if "=" in word)
    return tuple("VSS" if net == "0" else net.upper() for net in nets[:-1]), nets[-1], values


def top_instances(text):
    """Top-level X instances of a deck by lower-case name."""
    return {words[0].lower(): instance(words) for words in scopes(text)[None][1] if words[0].lower().startswith("x")}


def front_end_instances():
    _, instances = subcircuits((ROOT / "cells" / "front_end.sp").read_text())["front_end"]
    return {words[0].lower(): instance(words) for words in instances}


def forced_offset_differences(deck_text):
    """Where the forced-offset deck's front end leaves front_end, once VOS is taken out of M2's gate."""
    expected = front_end_instances()
    parts = subcircuits(deck_text)
    if "front_end" not in parts:
        return ["front_end: missing"]
    _, lines = parts["front_end"]
    sources = [words for words in lines if words[0].lower() == "vos"]
    if len(sources) != 1 or [net.upper() for net in sources[0][1:3]] != ["G2F", "G2"]:
        return ["vos: not exactly one source from G2F to G2"]
    found = {words[0].lower(): instance(words) for words in lines if words[0].lower() != "vos"}
    if "xpair" in found:
        nets, cell, values = found["xpair"]
        found["xpair"] = (tuple("G2" if net == "G2F" else net for net in nets), cell, values)
    differences = [f"{name}: missing" for name in expected if name not in found]
    differences += [f"{name}: not in front_end" for name in found if name not in expected]
    differences += [f"{name}: {found[name]} against {expected[name]}" for name in expected if name in found and found[name] != expected[name]]
    return differences


def test_forced_offset_is_front_end():
    print("comparing benches/forced_offset.sp with cells/front_end.sp")
    assert forced_offset_differences((ROOT / "benches" / "forced_offset.sp").read_text()) == []


def test_forced_offset_check_catches_a_change():
    text = (ROOT / "benches" / "forced_offset.sp").read_text()
    print("checking a forced-offset deck with the source on M1's gate")
    moved = text.replace("VOS G2F G2", "VOS G1F G1").replace("xpair G1 G2F", "xpair G1F G2")
    assert forced_offset_differences(moved) != []
    print("checking a forced-offset deck without the decision's level shifter")
    assert "xdown: missing" in forced_offset_differences(text.replace("xdown Q DECISION VDDL VSS level_down\n", ""))


def test_forced_offset_check_refuses_a_garbled_deck():
    assert forced_offset_differences("this is not a deck\n") == ["front_end: missing"]
