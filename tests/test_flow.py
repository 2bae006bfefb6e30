# Flow figures

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "report.py"
CASES = ROOT / "tests" / "cases"


def figures(route="flow_route.log", drc="flow_drc.lyrdb", timing=(("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_fast.rpt"))):
    command = [sys.executable, str(SCRIPT), "--route", str(CASES / route), "--drc", str(CASES / drc)]
    for corner, name in timing:
        command += ["--timing", corner, str(CASES / name)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    found = {}
    for line in done.stdout.splitlines():
        print(f"  {line}")
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    if done.stderr:
        print(f"  {done.stderr.strip()}")
    return done.returncode, found


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_slack_of_both_corners(order):
    print(f"setup worst at slow (498.632 ns), hold worst at fast (-0.042 ns), {order}")
    timing = [("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_fast.rpt")]
    code, found = figures(timing=timing if order == "slow first" else timing[::-1])
    assert code == 0
    assert found["setup_slack_ns"] == pytest.approx(498.632)
    assert found["hold_slack_ns"] == pytest.approx(-0.042)
    assert found["setup_slack_slow_ns"] == pytest.approx(498.632)
    assert found["setup_slack_fast_ns"] == pytest.approx(499.419)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.295)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.042)


def test_clean_route_and_drc():
    print("router ends at 0 after 69 and 18, empty DRC database")
    code, found = figures()
    assert code == 0
    assert found["route_violations"] == 0


def test_route_and_drc_add_up():
    print("router ends at 2 after 69, DRC database with 2 markers")
    code, found = figures(route="flow_route_dirty.log", drc="flow_drc_two.lyrdb")
    assert code == 0
    assert found["route_violations"] == 4


@pytest.mark.parametrize("case, arguments", [
    ("missing timing report", {"timing": [("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_absent.rpt")]}),
    ("missing route log", {"route": "flow_route_absent.log"}),
    ("missing DRC database", {"drc": "flow_drc_absent.lyrdb"}),
    ("garbled slack", {"timing": [("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_garbled.rpt")]}),
    ("slack sign against its verdict", {"timing": [("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_wrong_sign.rpt")]}),
    ("time in ps", {"timing": [("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_ps.rpt")]}),
    ("no hold paths", {"timing": [("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_setup_only.rpt")]}),
    ("no units section", {"timing": [("slow", "flow_timing_slow.rpt"), ("fast", "flow_timing_no_units.rpt")]}),
    ("garbled violation count", {"route": "flow_route_garbled.log"}),
    ("router did not complete", {"route": "flow_route_unfinished.log"}),
    ("truncated DRC database", {"drc": "flow_drc_truncated.lyrdb"}),
    ("route log given as DRC database", {"drc": "flow_route.log"}),
    ("one corner named twice", {"timing": [("slow", "flow_timing_slow.rpt"), ("slow", "flow_timing_fast.rpt")]}),
])
def test_bad_input_fails(case, arguments):
    print(case)
    code, found = figures(**arguments)
    assert code != 0
    assert not found
