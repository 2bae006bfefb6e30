# Loop cut at OUT for Tian's injection

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("open_loop", ROOT / "benches" / "open_loop.py")
open_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(open_loop)


def lines_by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "XCxc"}


def test_flat_extraction_moves_the_output_stage_only():
    print("cutting a flat front_end with M6, M7, Cc, the latch's gate and the array on OUT")
    opened = open_loop.open_front_end((CASES / "front_end_flat.spice").read_text())
    lines = lines_by_name(opened)
    assert ".subckt front_end_open BRP BRN OUT" in opened and opened.split("\n")[1].endswith(" VSS OUTA")
    assert lines["X0"].startswith("X0 OUTA OUT1 VDD VDD sg13_hv_pmos")
    assert lines["X1"].startswith("X1 VDD OUT1 OUTA VDD sg13_hv_pmos")
    assert lines["X2"].startswith("X2 VSS IREF OUTA VSS sg13_hv_nmos")
    assert lines["X3"].startswith("X3 xstage_zero OUTA cap_cmim")
    for name in ("X4", "X5", "X6", "C0", "C1"):
        assert "OUTA" not in lines[name], name


def test_schematic_moves_the_second_stage():
    print("cutting the schematic front_end of cells/front_end.sp")
    opened = open_loop.open_front_end((ROOT / "cells" / "front_end.sp").read_text())
    stage = [line for line in opened.splitlines() if line.endswith("second_stage")]
    assert stage == ["xstage OUT1 OUTA IREF PDL VDD VSS second_stage"]
    assert sum(" OUTA " in f" {line} " for line in opened.splitlines()) == 2


@pytest.mark.parametrize("changes, expected", [
    ([("X2 VSS IREF OUT VSS", "X2 VSS PDH OUT VSS")], "gate on PDH has a drain or source on OUT"),
    ([("X3 xstage_zero OUT cap_cmim", "X3 xstage_zero OUT1 cap_cmim")], "'cc': 0"),
    ([("X2 VSS IREF OUT VSS", "X2 VSS IREF VSS VSS")], "'nmos': 0"),
    ([("X0 OUT OUT1 VDD", "X0 VDD OUT1 VDD"), ("X1 VDD OUT1 OUT", "X1 VDD OUT1 VDD")], "'pmos': 0"),
    ([("X6 OUT xarray_r1 VSS rppd", "X6 OUT xstage_zero cap_cmim")], "'cc': 2"),
])
def test_a_changed_output_stage_is_refused(changes, expected):
    text = (CASES / "front_end_flat.spice").read_text()
    for change in changes:
        assert change[0] in text
        text = text.replace(*change)
    print(f"cutting a front_end changed by {changes}")
    with pytest.raises(open_loop.NetlistError, match=expected):
        open_loop.open_front_end(text)


def test_two_or_no_definitions_are_refused():
    text = (CASES / "front_end_flat.spice").read_text()
    print("cutting a netlist with front_end twice, and one with none")
    with pytest.raises(open_loop.NetlistError, match="2 definitions"):
        open_loop.open_front_end(text + text)
    with pytest.raises(open_loop.NetlistError, match="0 definitions"):
        open_loop.open_front_end("this is not a netlist\n")


def test_unclosed_definition_is_refused():
    text = (CASES / "front_end_flat.spice").read_text().replace(".ends\n", "")
    with pytest.raises(open_loop.NetlistError, match="no .ends"):
        open_loop.open_front_end(text)
