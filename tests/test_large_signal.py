# Step, swing and overload decks on a stand-in with known answers

import math
from pathlib import Path

import pytest

import stand_in

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "large_signal_front_end.sp"

REF = 1.65
VDD = 3.3
DEFAULTS = {
    "gain": 16, "clamp_low": 0, "clamp_high": VDD, "knee": 100, "bend_high": 1e-6, "bend_low": 1e-6,
    "tau_rise": 0.2e-6, "tau_fall": 0.4e-6, "ring": 0, "zeta": 1, "fring": 1e6, "out_floor": -10, "out_ceiling": 10,
}


def run_deck(bench, folder, **changes):
    values = {**DEFAULTS, **changes}
    parameters = " ".join(f"{name}={value:g}" for name, value in values.items())
    header = f".param vdd={VDD} vdd_core=1.2\n.param {parameters}\n.option method=gear reltol=1e-4\n"
    return stand_in.run_deck(bench, folder, STAND_IN, header)


def pole_slew(step, tau):
    """V/us from 20 % to 80 % of a step through one pole."""
    return 0.6 * step / (tau * math.log(4)) / 1e6


def pole_settle(tau, fraction):
    """us for one pole to come within fraction of a step."""
    return tau * math.log(1 / fraction) * 1e6


def bent_edge(knee, bend):
    """Distance from REF of the ideal output where bend (u - knee)^2 = 1 % of u."""
    middle = 2 * knee + 0.01 / bend
    return (middle + math.sqrt(middle**2 - 4 * knee**2)) / 2


@pytest.mark.parametrize("tau_rise, tau_fall", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_step_through_known_poles(tmp_path, say, tau_rise, tau_fall):
    say(f"step deck on one pole of {tau_rise * 1e6:g} us rising and {tau_fall * 1e6:g} us falling")
    result, figures = run_deck("step", tmp_path, tau_rise=tau_rise, tau_fall=tau_fall)
    step = 16 * 0.06
    expected = {
        "step_rise_v": step,
        "step_fall_v": step,
        "slew_rise_v_per_us": pole_slew(step, tau_rise),
        "slew_fall_v_per_us": pole_slew(step, tau_fall),
        "settle_rise_us": pole_settle(tau_rise, 1e-3),
        "settle_fall_us": pole_settle(tau_fall, 1e-3),
        "overshoot_pct": 0,
    }
    for name, value in expected.items():
        assert name in figures, f"{name} missing:\n{result.stdout[-3000:]}"
        say(f"  {name} = {figures[name]:.5g}, by hand {value:.5g}")
        assert figures[name] == pytest.approx(value, rel=0.01, abs=0.01), name
    assert (tmp_path / "step.dat").is_file()


@pytest.mark.parametrize("floor, ceiling, worse", [(REF - 0.48, 10, "rise"), (-10, REF + 0.48, "fall")])
def test_step_overshoot_of_a_known_damping(tmp_path, say, floor, ceiling, worse):
    say(f"step deck on a damping of 0.5 at 1 MHz, OUT held between {floor:g} V and {ceiling:g} V")
    result, figures = run_deck("step", tmp_path, tau_rise=1e-9, tau_fall=1e-9, ring=1, zeta=0.5,
                               out_floor=floor, out_ceiling=ceiling)

    # The held edge stops at its final level, and the other overshoots by exp(-pi zeta / sqrt(1 - zeta^2)).
    overshoot = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.5**2))
    expected = {"overshoot_rise_pct": 0, "overshoot_fall_pct": 0, "overshoot_pct": overshoot}
    expected[f"overshoot_{worse}_pct"] = overshoot
    for name, value in expected.items():
        assert name in figures, f"{name} missing:\n{result.stdout[-3000:]}"
        say(f"  {name} = {figures[name]:.5g}, by hand {value:.5g}")
        assert figures[name] == pytest.approx(value, rel=0.01, abs=0.01), name


@pytest.mark.parametrize("gain", [8, 0])
def test_step_of_the_wrong_size_gives_no_figure(tmp_path, say, gain):
    say(f"step deck on a gain of {gain}")
    result, figures = run_deck("step", tmp_path, gain=gain)
    for name in ("slew_rise_v_per_us", "slew_fall_v_per_us", "settle_rise_us", "settle_fall_us", "overshoot_pct"):
        assert name not in figures, f"{name} printed for a gain of {gain}"


@pytest.mark.parametrize("bend_high, bend_low", [(4, 2), (2, 4)])
def test_swing_edges_of_known_bends(tmp_path, say, bend_high, bend_low):
    say(f"swing deck on bends of {bend_high} above REF and {bend_low} below, knees 1.4 V from REF")
    result, figures = run_deck("swing", tmp_path, knee=1.4, bend_high=bend_high, bend_low=bend_low)

    # At the edge the output is 1 % short of the line, so it sits at REF +- 0.99 u
    high = REF + 0.99 * bent_edge(1.4, bend_high)
    low = REF - 0.99 * bent_edge(1.4, bend_low)
    expected = {"swing_high_v": high, "swing_high_margin_v": VDD - high, "swing_low_v": low}
    assert figures.get("fit_gain") == pytest.approx(16, rel=1e-4)
    assert figures.get("fit_ref_v") == pytest.approx(REF, abs=1e-4)
    for name, value in expected.items():
        assert name in figures, f"{name} missing:\n{result.stdout[-3000:]}"
        say(f"  {name} = {figures[name]:.5g}, by hand {value:.5g}")
        # The sweep moves OUT about 3 mV a point, and the deck keeps the last point inside.
        assert figures[name] == pytest.approx(value, abs=2e-3), name


@pytest.mark.parametrize("changes", [{"gain": 8}, {"clamp_low": -10, "clamp_high": 10}])
def test_swing_without_edges_or_gain_gives_no_figure(tmp_path, say, changes):
    say(f"swing deck on a stand-in with {changes}")
    result, figures = run_deck("swing", tmp_path, **changes)
    assert "fit_gain" in figures, result.stdout[-3000:]
    for name in ("swing_low_v", "swing_high_v", "swing_high_margin_v"):
        assert name not in figures, f"{name} printed for {changes}"


@pytest.mark.parametrize("clamp_low, clamp_high, worse", [(0.3, 3.3, "high"), (0, 3.0, "low")])
def test_overload_recovery_of_known_clamps(tmp_path, say, clamp_low, clamp_high, worse):
    say(f"overload deck on clamps at {clamp_low} V and {clamp_high} V, one pole of 1 us")
    result, figures = run_deck("overload", tmp_path, clamp_low=clamp_low, clamp_high=clamp_high,
                               tau_rise=1e-6, tau_fall=1e-6)

    # one pole from the clamp to within 1 mV of REF
    expected = {
        "recovery_high_us": 1e-6 * math.log((clamp_high - REF) / 1e-3) * 1e6,
        "recovery_low_us": 1e-6 * math.log((REF - clamp_low) / 1e-3) * 1e6,
    }
    expected["overload_recovery_us"] = expected[f"recovery_{worse}_us"]
    for name, value in expected.items():
        assert name in figures, f"{name} missing:\n{result.stdout[-3000:]}"
        say(f"  {name} = {figures[name]:.5g}, by hand {value:.5g}")
        assert figures[name] == pytest.approx(value, rel=0.005), name


def test_overload_without_a_rail_gives_no_figure(tmp_path, say):
    say("overload deck on a gain of 1, which never reaches a rail")
    result, figures = run_deck("overload", tmp_path, gain=1)
    assert "release_high" in figures, result.stdout[-3000:]
    for name in ("recovery_high_us", "recovery_low_us", "overload_recovery_us"):
        assert name not in figures, f"{name} printed without a rail"
