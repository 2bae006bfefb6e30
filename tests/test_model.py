# Model parsing, fitting and equations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "model.py"
sys.path.insert(0, str(ROOT))

from model import amplifier, lervane, spice, trim  # noqa: E402

BOLTZMANN = 1.380649e-23


# terms of the amplifier's CMRR, rounded from a tt run, which the rounded case file does not hold
ROUNDED_CMRR_TERMS = {"gmb1": 55e-6, "gds1": 0.45e-6, "gds3": 0.08e-6, "dgm12": -1.6e-9, "dgmb12": 0.8e-9,
                      "dgds12": 1e-9, "dgm34": 16e-9}

# figures that the devices deck prints beyond model_fit_devices_tt.log, from a later tt run of the model bench
DEVICES_TT_LATER = {"gmb1": 5.47919e-05, "gds1": 4.5243e-07, "gds3": 7.83152e-08, "dgm12": -1.59135e-09,
                   "dgmb12": 7.72648e-10, "dgds12": 9.95783e-10, "dgm34": 1.58901e-08, "id7_ua": 82.7225}


def rounded_fit():
    return dict(json.loads((CASES / "model_fit_rounded.json").read_text())["fit"], **ROUNDED_CMRR_TERMS)


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


# ngspice logs


def test_real_log_gives_its_figures():
    print("reading the amplifier fit log of a tt run")
    figures = spice.parse_figures((CASES / "model_fit_amplifier_tt.log").read_text(), spice.EXPECTED["amplifier"])
    assert len(figures) == 20
    assert figures["ad1"] == 435.065
    assert figures["a0"] == 40944.2
    assert figures["rout1"] == 1.88888e6
    assert figures["offset_mv"] == -0.0373678
    assert figures["cm_current"] == 6.5907e-7
    assert figures["out1_from_out"] == 3.79857
    assert figures["vn_v"] == 1.64996
    assert figures["cm_out1"] == 0.000815806


BAD_LOGS = {
    "error line": ("Note: Simulation executed", "Error: &a_1k: no such variable.\nNote: Simulation executed", "failure"),
    "nan as ngspice prints it": ("a0 = 40944.2", "a0 = -NAN", "-NAN"),
    "infinite value": ("a0 = 40944.2", "a0 = -INF", "-INF"),
    "name printed twice": ("rout1 = 1.88888E+06", "rout1 = 1.88888E+06\nad1 = 435.065", "printed twice"),
    "expected name missing": ("rout2 = 78562.9\n", "", "missing rout2"),
    "value with a unit": ("rout1 = 1.88888E+06", "rout1 = 1.88888E+06 ohm", "not a number"),
    "empty value of an unknown vector": ("a_1k = 8575.99", "a_1k = ", "not a number"),
}


@pytest.mark.parametrize("case", list(BAD_LOGS))
def test_bad_log_fails(case):
    print(case)
    old, new, message = BAD_LOGS[case]
    text = (CASES / "model_fit_amplifier_tt.log").read_text()
    assert old in text
    with pytest.raises(spice.DeckError, match=message):
        spice.parse_figures(text.replace(old, new), spice.EXPECTED["amplifier"])


def test_log_of_a_missing_header_fails():
    print("reading the log of a run whose header was missing")
    with pytest.raises(spice.DeckError, match="failure"):
        spice.parse_figures((CASES / "model_fit_no_header.log").read_text(), spice.EXPECTED["amplifier"])


def test_fill_replaces_every_placeholder():
    print("filling the amplifier deck with its header and netlist")
    deck = spice.fill((ROOT / "benches" / "model" / "amplifier.sp").read_text(),
                      {"header": "h.spice", "netlist": "n.spice", "common_mode": "1.02"})
    assert ".include h.spice" in deck and ".include n.spice" in deck
    assert "VCM CM 0 1.02" in deck
    assert "<<" not in deck


def test_fill_refuses_an_unknown_placeholder():
    print("filling the amplifier deck without its netlist")
    with pytest.raises(spice.DeckError, match="netlist"):
        spice.fill((ROOT / "benches" / "model" / "amplifier.sp").read_text(), {"header": "h.spice"})


# Fit


def hand_figures(**changes):
    """Round figures of every fit deck whose parameters follow by hand."""
    amplifier = {
        "vp_v": 1.65, "vn_v": 1.6495, "out_v": 1.65, "tail_v": 0.85, "mirror_v": 2.56, "nbias_v": 0.69,
        "out1_v": 2.5, "tail_ua": 20.0, "offset_mv": -0.5, "ad1": 400.0, "a0": 40000.0,
        "a_1k": 40000.0 / math.sqrt(26), "rout1": 2e6, "rout2": 80e3, "cm_tail": 0.8, "cm_mirror": 0.0025,
        "cm_current": 0.8e-6, "cm_out1": 0.001, "input_nv_rthz": 18.0,
    }
    devices = {
        "gm1": 200e-6, "gm3": 160e-6, "gm6": 1.25e-3, "gds2": 0.3e-6, "gds4": 0.2e-6, "gds5": 1e-6,
        "gds6": 1.5e-6, "gds7": 1e-6, "vth1_v": 0.8, "vth5_v": 0.57, "id1_ua": 10.0, "id5_ua": 20.0, "id6_ua": 80.0,
        "gmb1": 49e-6, "gds1": 0.5e-6, "gds3": 0.1e-6, "dgm12": -2.75e-9, "dgmb12": 0.5e-9, "dgds12": 1.25e-9,
        "dgm34": 20e-9, "id7_ua": 75.0,
    }
    for name, value in changes.items():
        (devices if name in devices else amplifier)[name] = value
    return {
        "amplifier": amplifier,
        "devices": devices,
        "array": {"r1a": 50e3, "r1b": 50e3, "r2a": 816e3, "r2b": 765e3},
        "trim_parts": {"ladder_rout": 51e3, "switch_ron": 15.0, "code0_v": -0.256, "code32_v": 0.0,
                       "code32_half_v": 0.004, "code63_v": 0.248},
        "latch": {"latch_rise_mv": 0.1, "latch_fall_mv": -0.3, "latch_centre_mv": -0.1},
    }


def test_fit_of_round_figures():
    print("fitting gm1 200 uS, 0.3 and 0.2 uS at OUT1, 2.5 uS at OUT, a 200 Hz pole, a -0.1 mV latch and 75 uA in M7")
    fit = lervane.fit_parameters(hand_figures(), vdd=3.3, temp_c=27.0)

    # check each parameter against its hand value
    assert fit["gm1"] == pytest.approx(200e-6, rel=1e-9)
    assert fit["ro24"] == pytest.approx(2e6, rel=1e-9)
    assert fit["gm6"] == pytest.approx(1.25e-3, rel=1e-9)
    assert fit["ro67"] == pytest.approx(400e3, rel=1e-9)
    assert fit["gbw"] == pytest.approx(40000 * 200, rel=1e-9)
    assert fit["ro5"] == pytest.approx(1e6, rel=1e-9)
    assert fit["gm3"] == pytest.approx(160e-6, rel=1e-9)
    assert fit["offset"] == pytest.approx(-0.5e-3, rel=1e-9)
    assert fit["drain_current"] == pytest.approx(10e-6, rel=1e-9)
    assert fit["amp_noise"] == pytest.approx(18e-9, rel=1e-9)
    assert fit["vgs1"] == pytest.approx(0.8, rel=1e-9)
    assert fit["vsg3"] == pytest.approx(0.74, rel=1e-9)
    assert fit["vgs5"] == pytest.approx(0.69, rel=1e-9)
    assert fit["latch_centre"] == pytest.approx(-0.1e-3, rel=1e-9)
    assert fit["gmb1"] == 49e-6 and fit["gds1"] == 0.5e-6 and fit["gds3"] == 0.1e-6
    assert (fit["dgm12"], fit["dgmb12"], fit["dgds12"], fit["dgm34"]) == (-2.75e-9, 0.5e-9, 1.25e-9, 20e-9)
    assert fit["stage_current"] == pytest.approx(75e-6, rel=1e-9)


def test_fit_takes_no_gain_it_is_compared_with():
    print("fitting twice with the measured Ad1, A0 and output resistances changed")
    fit = lervane.fit_parameters(hand_figures(), vdd=3.3, temp_c=27.0)
    moved = lervane.fit_parameters(hand_figures(ad1=800.0, a0=80000.0, a_1k=80000.0 / math.sqrt(26),
                                                rout1=1e6, rout2=40e3), vdd=3.3, temp_c=27.0)
    for name in ("gm1", "gm3", "gm6", "ro24", "ro5", "ro67") + amplifier.AMPLIFIER_CMRR_TERMS:
        assert moved[name] == fit[name]
    assert amplifier.loop_gain(moved) == amplifier.loop_gain(fit)
    assert amplifier.speed_terms(moved, round_parts()) == amplifier.speed_terms(fit, round_parts())

    # move the measured common-mode swings too
    swung = lervane.fit_parameters(hand_figures(cm_out1=0.01, cm_mirror=0.01, cm_tail=0.5, cm_current=1e-6),
                                   vdd=3.3, temp_c=27.0)
    assert amplifier.fitted_amplifier_cmrr(swung) == amplifier.fitted_amplifier_cmrr(fit)


def test_fit_of_a_real_run():
    print("fitting the logs of a tt run and comparing with that run's printed parameters")
    older = tuple(name for name in spice.EXPECTED["devices"] if name not in DEVICES_TT_LATER)
    expected = dict(spice.EXPECTED, devices=older)
    figures = {name: spice.parse_figures((CASES / f"model_fit_{name}_tt.log").read_text(), expected[name])
               for name in ("amplifier", "devices", "array", "trim_parts", "latch")}
    figures["devices"].update(DEVICES_TT_LATER)
    fit = lervane.fit_parameters(figures, 3.3, 27.0)
    assert fit["gm1"] * 1e6 == pytest.approx(230.774, rel=1e-5)
    assert fit["gm3"] * 1e6 == pytest.approx(130.394, rel=1e-5)
    assert fit["gm6"] * 1e6 == pytest.approx(1197.89, rel=1e-5)
    assert fit["ro24"] * 1e-6 == pytest.approx(1.885747, rel=1e-5)
    assert fit["ro5"] * 1e-6 == pytest.approx(1.220031, rel=1e-5)
    assert fit["ro67"] * 1e-3 == pytest.approx(366.5007, rel=1e-5)
    assert fit["gbw"] * 1e-6 == pytest.approx(8.770537, rel=1e-5)
    assert fit["ladder_rout"] == 51301.7
    assert fit["stage_current"] * 1e6 == pytest.approx(82.7225, rel=1e-9)
    assert fit["latch_centre"] == 0.0

    # the run's own Ad1 against the one from its devices
    assert float(amplifier.db(amplifier.pair_gain(fit["gm1"], fit["ro24"]))) == pytest.approx(52.7734, abs=1e-3)
    assert float(amplifier.db(figures["amplifier"]["ad1"])) == pytest.approx(52.7711, abs=1e-3)

    # the amplifier deck's CMRR against the one from the devices
    assert float(amplifier.db(amplifier.measured_amplifier_cmrr(figures["amplifier"]))) == pytest.approx(114.5393, abs=1e-3)
    assert float(amplifier.db(amplifier.fitted_amplifier_cmrr(fit))) == pytest.approx(114.573, abs=2e-3)


IMPOSSIBLE = {
    "no output conductance at M4": ({"gds4": 0.0}, "gds4 of 0 S is not positive"),
    "negative transconductance of M1": ({"gm1": -200e-6}, "gm1 of -0.0002 S is not positive"),
    "no body effect at M1": ({"gmb1": 0.0}, "gmb1 of 0 S is not positive"),
    "negative output conductance at M3": ({"gds3": -1e-7}, "gds3 of -1e-07 S is not positive"),
    "flat gain": ({"a_1k": 40000.0}, "does not fall"),
    "rising gain": ({"a_1k": 41000.0}, "does not fall"),
}


@pytest.mark.parametrize("case", list(IMPOSSIBLE))
def test_impossible_figures_fail(case):
    print(case)
    changes, message = IMPOSSIBLE[case]
    with pytest.raises(spice.DeckError, match=message):
        lervane.fit_parameters(hand_figures(**changes), vdd=3.3, temp_c=27.0)


@pytest.mark.parametrize("name", ["gmb1", "gds1", "dgm12", "dgm34", "id7_ua"])
def test_fit_without_a_device_figure_fails(name):
    print(f"fitting with {name} missing from the devices deck's figures")
    figures = hand_figures()
    del figures["devices"][name]
    with pytest.raises(spice.DeckError, match=f"devices deck gave no {name}"):
        lervane.fit_parameters(figures, vdd=3.3, temp_c=27.0)


def test_fit_without_the_latch_deck_fails():
    print("fitting with the latch deck's figures missing")
    figures = hand_figures()
    del figures["latch"]
    with pytest.raises(spice.DeckError, match="latch deck"):
        lervane.fit_parameters(figures, vdd=3.3, temp_c=27.0)


# Device sizes and testbench decks


def test_device_sizes_come_from_the_cells():
    print("reading M1 and M6 sizes from cells/diff_pair.sp and cells/second_stage.sp")
    sizes = spice.device_sizes()
    assert sorted(sizes) == ["m1", "m2", "m3", "m4", "m5", "m6", "m7"]
    for name, (cell, instance) in spice.DEVICES.items():
        line = next(line for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines()
                    if line.startswith(instance + " "))
        assert sizes[name] in line
        assert sizes[name].startswith("w=")
    assert "$" not in sizes["m6"]


@pytest.mark.parametrize("case", ["missing device", "device twice", "no sizes"])
def test_device_sizes_of_a_bad_cell_fail(case, tmp_path):
    print(case)
    for cell in ("diff_pair", "second_stage"):
        (tmp_path / f"{cell}.sp").write_text((ROOT / "cells" / f"{cell}.sp").read_text())
    path = tmp_path / "diff_pair.sp"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XM3 "))
    if case == "missing device":
        del lines[index]
    elif case == "device twice":
        lines.insert(index, lines[index])
    else:
        lines[index] = "XM3 MIRROR MIRROR VDD VDD sg13_hv_pmos"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.DeckError, match="XM3"):
        spice.device_sizes(tmp_path)


def test_bench_text_includes_the_views_and_the_root():
    print("writing the loop_gain testbench with a header and a netlist")
    text = spice.bench_text("loop_gain", "/tmp/h.spice", "/tmp/n.spice")
    lines = text.splitlines()
    assert lines[0] == (ROOT / "benches" / "loop_gain.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /tmp/h.spice", ".include /tmp/n.spice"]
    assert "$ROOT" not in text
    assert f".include {ROOT}/benches/static_fixture.sp" in text


def test_bench_text_of_a_missing_testbench_fails():
    print("writing a testbench that does not exist")
    with pytest.raises(spice.DeckError, match="cannot read"):
        spice.bench_text("nobench", "h.spice", "n.spice")


def test_device_sizes_of_a_missing_cell_fail(tmp_path):
    print("reading device sizes from a folder without cells")
    with pytest.raises(spice.DeckError, match="cannot read"):
        spice.device_sizes(tmp_path)


# Equations against the transistors


def test_loop_gain_of_round_figures():
    print("loop gain of Ad1 400 and A2 = 1.25 mS (400k || 100k || 867k), beta 51k/867k")
    fit = lervane.fit_parameters(hand_figures(), vdd=3.3, temp_c=27.0)
    load = 1 / (1 / 400e3 + 1 / 100e3 + 1 / 867e3)
    expected = 400 * 1.25e-3 * load * 51e3 / 867e3
    assert abs(amplifier.loop_gain(fit)) == pytest.approx(expected, rel=1e-9)
    doubled = dict(fit, gm1=2 * fit["gm1"])
    assert float(amplifier.db(amplifier.loop_gain(doubled) / amplifier.loop_gain(fit))) == pytest.approx(6.0206, abs=1e-3)


ROUND_CMRR = {"gm1": 200e-6, "gm3": 159.9e-6, "gmb1": 49e-6, "gds1": 0.5e-6, "gds3": 0.1e-6, "ro5": 1e6,
              "dgm12": -2.75e-9, "dgmb12": 0.5e-9, "dgds12": 1.25e-9, "dgm34": 20e-9}


def test_amplifier_cmrr_of_round_figures():
    print("CMRR with the tail at 0.8 and the mirror at -2.5 mV per volt: 200 uS / 0.5 nS")
    # tail = 200 / 250, mirror = -0.8 / 320, leftover = -1.45 + 0.55 + 1.4 nS
    assert amplifier.amplifier_cmrr(**ROUND_CMRR) == pytest.approx(400e3, rel=1e-9)

    # double gm3 + gds3: leftover = -0.725 + 0.55 + 1.4 nS
    assert amplifier.amplifier_cmrr(**dict(ROUND_CMRR, gm3=319.9e-6)) == pytest.approx(200e-6 / 1.225e-9, rel=1e-9)

    # swap the sign of the body-effect step: leftover = -1.45 + 0.55 + 0.6 nS
    assert amplifier.amplifier_cmrr(**dict(ROUND_CMRR, dgmb12=-0.5e-9)) == pytest.approx(200e-6 / 0.3e-9, rel=1e-9)

    # double the mirror's step: leftover = -1.4 + 0.55 + 1.4 nS
    assert amplifier.amplifier_cmrr(**dict(ROUND_CMRR, dgm34=40e-9)) == pytest.approx(200e-6 / 0.55e-9, rel=1e-9)


def nodal_cmrr(gm1, gm2, gmb1, gmb2, gds1, gds2, gm3, gm4, gds3, gds4, gds5):
    """Ad1 / |Acm| at OUT1 from KCL at the tail, the mirror and OUT1, every device on its own."""
    conductances = np.array([
        [-(gm1 + gmb1 + gds1) - (gm2 + gmb2 + gds2) - gds5, gds1, gds2],
        [-(gm1 + gmb1 + gds1), gds1 + gm3 + gds3, 0.0],
        [-(gm2 + gmb2 + gds2), gm4, gds2 + gds4],
    ])

    def out1(vn, vp):
        return np.linalg.solve(conductances, [-(gm1 * vn + gm2 * vp), -gm1 * vn, -gm2 * vp])[2]

    return abs(out1(-0.5, 0.5) / out1(1.0, 1.0))


def test_amplifier_cmrr_against_kcl_of_the_pair():
    print("equation against a nodal solution of the tt run's devices, then with each step reversed")
    tt = {"gm1": 230.774e-6, "gm3": 130.394e-6, "gds2": 453.426e-9, "gds4": 76.8678e-9, "gds5": 819.651e-9,
          **DEVICES_TT_LATER}
    for reverse in (None, "dgm12", "dgmb12", "dgds12", "dgm34"):
        steps = {name: -tt[name] if name == reverse else tt[name] for name in ("dgm12", "dgmb12", "dgds12", "dgm34")}
        nodal = nodal_cmrr(
            gm1=tt["gm1"], gm2=tt["gm1"] + steps["dgm12"], gmb1=tt["gmb1"], gmb2=tt["gmb1"] + steps["dgmb12"],
            gds1=tt["gds2"] - steps["dgds12"], gds2=tt["gds2"], gm3=tt["gm3"], gm4=tt["gm3"] + steps["dgm34"],
            gds3=tt["gds3"], gds4=tt["gds4"], gds5=tt["gds5"])
        equation = amplifier.amplifier_cmrr(tt["gm1"], tt["gm3"], tt["gmb1"], tt["gds2"] - steps["dgds12"], tt["gds3"],
                                          1 / tt["gds5"], **steps)
        print(f"  {reverse or 'as run'}: nodal {float(amplifier.db(nodal)):.3f} dB, "
              f"equation {float(amplifier.db(equation)):.3f} dB")
        assert equation == pytest.approx(nodal, rel=5e-3)


def test_amplifier_cmrr_of_matched_halves_is_the_short_formula():
    print("matched halves with no body effect: 2 (gm1 + gds1 + gds5/2) (gm3 + gds3) ro5 (ro2 || ro4)")
    matched = dict(ROUND_CMRR, gmb1=0.0, dgm12=0.0, dgmb12=0.0, dgds12=0.0, dgm34=0.0)
    ro24 = 1 / (matched["gds1"] + matched["gds3"])
    expected = 2 * (200e-6 + 0.5e-6 + 0.5e-6) * 160e-6 * 1e6 * ro24
    assert amplifier.amplifier_cmrr(**matched) == pytest.approx(expected, rel=1e-12)

    # shrink every conductance against gm
    small = dict(matched, gds1=1e-12, gds3=1e-12, ro5=1e12)
    short = 2 * 200e-6 * 159.9e-6 * 1e12 / 2e-12
    assert amplifier.amplifier_cmrr(**small) == pytest.approx(short, rel=1e-6)


def test_fitted_amplifier_cmrr_reads_every_term():
    print("CMRR of the hand fit, then of a fit without gmb1")
    fit = lervane.fit_parameters(hand_figures(gm3=159.9e-6), vdd=3.3, temp_c=27.0)
    assert amplifier.fitted_amplifier_cmrr(fit) == pytest.approx(400e3, rel=1e-9)
    assert lervane.evaluate(fit, samples=20)["amp_cmrr_db"] == pytest.approx(20 * math.log10(400e3), abs=1e-9)
    del fit["gmb1"]
    with pytest.raises(KeyError, match="gmb1"):
        amplifier.fitted_amplifier_cmrr(fit)


def test_measured_amplifier_cmrr():
    print("Ad1 435 over 0.87 mV per volt of common mode, then with no common-mode swing")
    assert amplifier.measured_amplifier_cmrr({"ad1": 435.0, "cm_out1": 0.87e-3}) == pytest.approx(500e3, rel=1e-12)
    for figures in ({"ad1": 435.0, "cm_out1": 0.0}, {"ad1": -435.0, "cm_out1": 0.87e-3}):
        with pytest.raises(spice.DeckError, match="not a positive gain"):
            amplifier.measured_amplifier_cmrr(figures)
    with pytest.raises(KeyError, match="cm_out1"):
        amplifier.measured_amplifier_cmrr({"ad1": 435.0})


def test_front_end_cmrr_of_an_array_error():
    print("front-end CMRR of a 0.1 % reference string with a perfect amplifier")
    gain = amplifier.closed_loop_gain(51e3, 51e3, 816e3, 816.816e3)
    common = (816.816 / 51 - 16) / (1 + 816.816 / 51)
    assert amplifier.front_end_cmrr(51e3, 51e3, 816e3, 816.816e3, math.inf) == pytest.approx(abs(gain) / common, rel=1e-9)


def comparison(model_error, transistor_error, model_loop, transistor_loop, model_cmrr, transistor_cmrr, model_amp,
               transistor_amp):
    return lervane.against_transistors(
        {"model_gain_error_pct": model_error, "loop_gain_db": model_loop, "model_cmrr_db": model_cmrr,
         "amp_cmrr_db": model_amp},
        {"gain_error_pct": transistor_error}, {"loop_dc_db": transistor_loop}, {"cmrr_db": transistor_cmrr},
        {"ad1": 400.0, "cm_out1": 400.0 / 10 ** (transistor_amp / 20)})


def test_comparison_in_both_orders():
    print("model against transistors: 66.0 and 66.5 dB, 90 and 93 dB, 110 and 116 dB, -0.05 and 0.05 %, each way round")
    low = comparison(-0.05, 0.05, 66.0, 66.5, 90.0, 93.0, 110.0, 116.0)
    high = comparison(0.05, -0.05, 66.5, 66.0, 93.0, 90.0, 116.0, 110.0)
    assert low["gain_error_delta_pp"] == pytest.approx(0.1) == high["gain_error_delta_pp"]
    assert low["loop_gain_delta_db"] == pytest.approx(0.5) == high["loop_gain_delta_db"]
    assert low["cmrr_delta_db"] == pytest.approx(-3.0)
    assert high["cmrr_delta_db"] == pytest.approx(3.0)
    assert low["amp_cmrr_delta_db"] == pytest.approx(-6.0, abs=1e-9)
    assert high["amp_cmrr_delta_db"] == pytest.approx(6.0, abs=1e-9)


def test_comparison_of_a_missing_figure_fails():
    print("model against transistors without the loop gain testbench's figure, then without the amplifier deck's")
    model = {"model_gain_error_pct": 0.0, "loop_gain_db": 66.0, "model_cmrr_db": 90.0, "amp_cmrr_db": 114.0}
    amplifier = {"ad1": 435.0, "cm_out1": 0.87e-3}
    with pytest.raises(KeyError):
        lervane.against_transistors(model, {"gain_error_pct": 0.0}, {}, {"cmrr_db": 93.0}, amplifier)
    with pytest.raises(KeyError, match="cm_out1"):
        lervane.against_transistors(model, {"gain_error_pct": 0.0}, {"loop_dc_db": 66.0}, {"cmrr_db": 93.0},
                                    {"ad1": 435.0})


# wrdata columns


def test_columns_of_a_real_spectrum():
    print("reading the noise of 1 kOhm || 1 kOhm at 27 C, three points")
    rows = spice.read_columns(CASES / "model_columns_divider_noise.txt", 2)
    assert [row[0] for row in rows] == [1e3, 2e3, 3e3]
    density = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * 500)
    assert [row[1] for row in rows] == pytest.approx([density] * 3, rel=1e-6)


BAD_COLUMNS = {
    "garbled number": lambda text: text.replace("2.87889442e-09", "2.8788y442e-09", 1),
    "nan": lambda text: text.replace("2.87889442e-09", "nan", 1),
    "third column": lambda text: text.replace("2.87889442e-09", "2.87889442e-09  0.0", 1),
    "cut short": lambda text: text.rsplit("2.87889442e-09", 1)[0],
    "empty": lambda text: "",
    "blank lines only": lambda text: "\n \n",
}


@pytest.mark.parametrize("case", list(BAD_COLUMNS))
def test_bad_columns_fail(case, tmp_path):
    print(case)
    path = tmp_path / "noise.txt"
    path.write_text(BAD_COLUMNS[case]((CASES / "model_columns_divider_noise.txt").read_text()))
    with pytest.raises(spice.DeckError):
        spice.read_columns(path, 2)


def test_missing_columns_file_fails(tmp_path):
    print("reading a spectrum that was never written")
    with pytest.raises(spice.DeckError):
        spice.read_columns(tmp_path / "noise.txt", 2)


# Gain and feedback array


def test_ideal_array_gives_16():
    print("closed-loop gain of 51k/816k on both sides with an ideal amplifier")
    gain = amplifier.closed_loop_gain(51e3, 51e3, 816e3, 816e3)
    assert gain == pytest.approx(16.0, rel=1e-12)
    assert amplifier.gain_error_pct(gain) == pytest.approx(0.0, abs=1e-10)


def test_gain_error_sign():
    print("gain error of a loop gain of 1000, and of 16.16 and 15.84 against 16")
    short = amplifier.closed_loop_gain(51e3, 51e3, 816e3, 816e3, loop_gain=1000.0)
    assert amplifier.gain_error_pct(short) == pytest.approx(-100 / 1001, rel=1e-9)
    assert amplifier.gain_error_pct(16.16) == pytest.approx(1.0, rel=1e-9)
    assert amplifier.gain_error_pct(15.84) == pytest.approx(-1.0, rel=1e-9)
    assert amplifier.gain_error_pct(-16.16) == pytest.approx(1.0, rel=1e-9)


def test_open_switch_coefficients():
    print("OUT against Va, Vd and VL with R1 50k, R2 816k, 1k bridge pins, switch open")
    offset, signal, reference = amplifier.output_coefficients(50e3, 50e3, 816e3, 816e3)

    # An offset at the VP gate sees the noise gain 1 + 816k/51k and keeps its sign.
    assert offset == pytest.approx(17.0, rel=1e-12)
    assert signal == pytest.approx(16.0, rel=1e-12)
    assert reference == pytest.approx(1.0, rel=1e-12)


def test_closed_switch_raises_the_offset_gain():
    print("offset gain with a 15 Ohm switch against 1 + R2a/(R1 + Ron/2)")
    offset, _, reference = amplifier.output_coefficients(50e3, 50e3, 816e3, 816e3, ron=15.0)
    assert offset == pytest.approx(1 + 816e3 / (50e3 + 7.5), rel=1e-5)
    assert offset != pytest.approx(1 + 816e3 / (50e3 + 15), rel=1e-5)
    assert trim.trim_noise_gain(50e3, 816e3, 15.0) == pytest.approx(offset, rel=1e-5)
    assert reference == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("ron", [15.0, 1e3, 10e3])
def test_closed_switch_with_the_bridge_pins(ron):
    # The bridge's two 1k pins shunt the switch, so the half resistance is (Ron || 2 Rs) / 2.
    print(f"offset gain with a {ron:g} Ohm switch shunted by the two 1 kOhm pins")
    offset, _, _ = amplifier.output_coefficients(50e3, 50e3, 816e3, 816e3, ron=ron)
    shunt = ron * 2e3 / (ron + 2e3)
    assert offset == pytest.approx(1 + 816e3 / (50e3 + shunt / 2), rel=1e-9)


def test_imbalance_leak():
    print("share of Vd left across a 15 Ohm and a 2 kOhm switch between 1 kOhm pins")
    assert trim.imbalance_leak(15.0) == pytest.approx(15 / 2015, rel=1e-12)
    assert trim.imbalance_leak(2e3) == pytest.approx(0.5, rel=1e-12)

    # compare with the network, where the leak sees R2/R1 rather than R2/(R1 + Rs)
    during = amplifier.output_coefficients(50e3, 50e3, 816e3, 816e3, ron=15.0)[1]
    after = amplifier.output_coefficients(50e3, 50e3, 816e3, 816e3)[1]
    assert during / after == pytest.approx(trim.imbalance_leak(15.0) * 51 / 50, rel=1e-3)


def test_returned_share():
    print("share of the trimmed offset that returns, ideal switch and 15 Ohm")
    # An ideal switch gives 1 - 17/17.32 = 8/433.
    assert trim.returned_share(50e3, 816e3, 0.0) == pytest.approx(8 / 433, rel=1e-12)

    # compare a 15 Ohm switch with the network
    during = amplifier.output_coefficients(50e3, 50e3, 816e3, 816e3, ron=15.0)[0]
    after = amplifier.output_coefficients(50e3, 50e3, 816e3, 816e3)[0]
    share = trim.returned_share(50e3, 816e3, 15.0)
    assert share > 0
    assert share == pytest.approx(1 - after / during, rel=1e-3)


# Ladder and search


@pytest.mark.parametrize("half", [0, 1])
def test_ideal_ladder(half):
    print(f"ideal ladder, every code, half step {half}: code/64 + half/128 and one unit out")
    codes = np.arange(64)
    voltage, resistance = trim.ladder_thevenin(codes, half)
    assert voltage == pytest.approx(codes / 64 + half / 128, abs=1e-12)
    assert resistance == pytest.approx(1.0, rel=1e-12)


def test_ladder_with_every_unit_high():
    print("ladder with every unit 10 % high keeps its fractions and reads 1.1 units out")
    codes = np.arange(64)
    voltage, resistance = trim.ladder_thevenin(codes, 1, np.full(trim.LADDER_UNITS, 0.1))
    assert voltage == pytest.approx(codes / 64 + 1 / 128, abs=1e-12)
    assert resistance == pytest.approx(1.1, rel=1e-12)


def test_ladder_voltage_meets_the_end_codes():
    print("REF of the rounded fit at codes 0, 32 and 63, and at 32 with the half step")
    fit = rounded_fit()
    assert trim.ladder_voltage(fit, 0, 0) == pytest.approx(-0.256, abs=1e-12)
    assert trim.ladder_voltage(fit, 63, 0) == pytest.approx(0.248, abs=1e-12)
    assert trim.ladder_voltage(fit, 32, 0) == pytest.approx(0.0, abs=1e-12)
    assert trim.ladder_voltage(fit, 32, 1) == pytest.approx(0.004, abs=1e-12)


def linear_out(target, step=8e-3, sign=1):
    """OUT of a ladder that crosses VMID half a code above target."""
    return lambda code: sign * step * (code - np.asarray(target) - 0.5)


def test_search_finds_every_code():
    print("searching a rising OUT that crosses VMID above each of the 64 codes")
    targets = np.arange(64)
    assert np.array_equal(trim.sar_search(linear_out(targets), np.zeros(64)), targets)


def test_latch_offset_moves_the_code_up():
    print("searching with the latch 2 codes above VMID")
    targets = np.arange(64)
    found = trim.sar_search(linear_out(targets), np.full(64, 2 * 8e-3))
    assert np.array_equal(found, np.minimum(targets + 2, 63))


def test_falling_out_is_not_recovered():
    print("searching an OUT that falls with the code, as a swapped sign would give")
    targets = np.arange(1, 64)
    found = trim.sar_search(linear_out(targets, sign=-1), np.zeros(63))
    assert np.all(found != targets)


@pytest.mark.parametrize("offset_mv, below_32", [(5.0, True), (-5.0, False)])
def test_trim_moves_against_the_offset(offset_mv, below_32):
    print(f"trimming {offset_mv:+g} mV with the rounded fit")
    fit = rounded_fit()
    residue, code = trim.trim(fit, offset_mv * 1e-3, fit["latch_centre"])
    assert (int(code) < 32) == below_32
    assert abs(float(residue)) < 0.5e-3


# Worst pickers


@pytest.mark.parametrize("values", [[-0.9, 0.2, 0.5], [0.5, 0.2, -0.9], [0.2, -0.9, 0.5]])
def test_worst_magnitude(values):
    print(f"largest magnitude of {values}")
    assert trim.worst_magnitude(values) == pytest.approx(0.9)


@pytest.mark.parametrize("values", [[61.6, 70.0, 80.0], [80.0, 70.0, 61.6], [70.0, 61.6, 80.0]])
def test_lowest(values):
    print(f"lowest of {values}")
    assert trim.lowest(values) == pytest.approx(61.6)


@pytest.mark.parametrize("values", [[-2e-3, 0.1e-3, -1.5e-3, 1e-3], [1e-3, -1.5e-3, 0.1e-3, -2e-3]])
def test_share_within(values):
    print(f"share of {values} within 1.5 mV")
    assert trim.share_within(values, 1.5e-3) == pytest.approx(75.0)
    assert trim.share_within(values, 0.5e-3) == pytest.approx(25.0)


# Monte Carlo


def test_monte_carlo_repeats_with_its_seed():
    print("200 samples twice with seed 7, then with seed 8")
    fit = rounded_fit()
    first = trim.monte_carlo(fit, 200, 7)
    again = trim.monte_carlo(fit, 200, 7)
    other = trim.monte_carlo(fit, 200, 8)
    for name in first:
        assert np.array_equal(first[name], again[name]), name
        assert not np.array_equal(first[name], other[name]), name
    assert np.all((first["code"] >= 0) & (first["code"] <= 63))


def test_evaluate_repeats_and_gives_a_yield():
    print("evaluating the rounded fit twice with seed 1")
    first = lervane.evaluate(rounded_fit())
    assert lervane.evaluate(rounded_fit()) == first
    assert all(math.isfinite(value) for value in first.values())
    assert 0.0 <= first["trim_yield_pct"] <= 100.0
    assert first["noise_gain"] == pytest.approx(17.0, rel=1e-9)
    assert first["reference_gain"] == pytest.approx(1.0, rel=1e-9)


def test_offset_beyond_the_ladder_gives_no_yield():
    print("evaluating the rounded fit with a 30 mV amplifier offset, beyond the ladder's reach")
    fit = dict(rounded_fit(), offset=30e-3)
    assert lervane.evaluate(fit, samples=200)["trim_yield_pct"] == 0.0


# Command bench


def bench(tmp_path, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith(("SIGNOFF_", "SPICE_USERINIT"))}
    environment.update(settings)
    done = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, env=environment, capture_output=True, text=True,
                          timeout=120)
    for line in (done.stdout + done.stderr).splitlines():
        print(f"  {line}")
    return done


def full_settings(tmp_path):
    return {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "absent_header.spice"),
        "SIGNOFF_NETLIST": str(ROOT / "cells" / "front_end.sp"),
        "SIGNOFF_VDD": "3.3",
        "SIGNOFF_TEMP": "27",
    }


def test_bench_without_settings_fails(tmp_path):
    print("running the model bench with no SIGNOFF_ settings")
    done = bench(tmp_path)
    assert done.returncode != 0
    assert "not set" in done.stderr
    assert not figure_lines(done.stdout)


def test_bench_with_a_bad_supply_fails(tmp_path):
    print("running the model bench with SIGNOFF_VDD 3.3V")
    done = bench(tmp_path, **dict(full_settings(tmp_path), SIGNOFF_VDD="3.3V"))
    assert done.returncode != 0
    assert not figure_lines(done.stdout)


def test_bench_with_a_missing_header_fails(tmp_path):
    print("running the model bench with SIGNOFF_HEADER naming a missing file")
    done = bench(tmp_path, **full_settings(tmp_path))
    assert done.returncode != 0
    assert not figure_lines(done.stdout)
    log = tmp_path / "amplifier.log"
    assert log.is_file(), "ngspice never ran"
    assert "absent_header.spice" in log.read_text()


# Residue record


@pytest.mark.parametrize("offset_mv, code, residual_mv", [
    # Released, the rounded fit has an offset gain of exactly 17 and a reference gain of 1, and a code
    # is 8 mV at REF with the half step 4 mV. A forced 15 mV is beyond both end codes.
    (15, 0, (17 * 15 - 252) / 16),
    (-15, 63, (-17 * 15 + 252) / 16),
    (5, 21, (17 * 5 - 256 + 21 * 8 + 4) / 16),
    (-5, 42, (-17 * 5 - 256 + 42 * 8 + 4) / 16),
])
def test_residue_record(offset_mv, code, residual_mv):
    print(f"residue of a forced {offset_mv:+d} mV with the rounded fit")
    done = subprocess.run([sys.executable, "-m", "model.lervane", "residue", "--fit", str(CASES / "model_fit_rounded.json"),
                           "--offset-mv", str(offset_mv)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    found = {name: float(value) for name, _, value in (line.partition(" = ") for line in figure_lines(done.stdout))}
    assert found["code"] == code
    assert found["residual_mv"] == pytest.approx(residual_mv, abs=1e-6)
    if code in (0, 63):
        assert "the search ended on the" in done.stdout


BAD_FITS = {"missing fit": None, "garbled fit": '{"corner": "tt", "fit": ', "fit without its parameters": '{"corner": "tt"}'}


@pytest.mark.parametrize("case", list(BAD_FITS))
def test_residue_record_without_a_fit_fails(case, tmp_path):
    print(case)
    text = BAD_FITS[case]
    path = tmp_path / "fit.json"
    if text is not None:
        path.write_text(text)
    done = subprocess.run([sys.executable, "-m", "model.lervane", "residue", "--fit", str(path), "--offset-mv", "15"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "cannot read the fit" in done.stderr
    assert not figure_lines(done.stdout)


# Common-mode record


@pytest.mark.parametrize("case", ["missing fit", "level that is not a number"])
def test_common_mode_record_with_bad_input_fails(case, tmp_path):
    print(f"common-mode record with a {case}")
    fit = tmp_path / "fit.json" if case == "missing fit" else CASES / "model_fit_rounded.json"
    levels = "1.02,1.5" if case == "missing fit" else "1.02,1.5V"
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "model.lervane", "common-mode", "--fit", str(fit), "--out", str(out),
                           "--levels", levels], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert not figure_lines(done.stdout)
    assert not out.exists()
    if case == "missing fit":
        assert "cannot read the fit" in done.stderr


# Wake-up terms


def test_bias_time_of_round_figures():
    print("NBIAS of 5 pF charged to 0.7 V by 5 uA, and by 10 uA")
    assert amplifier.bias_time(5e-12, 0.7, 5e-6) == pytest.approx(0.7e-6, rel=1e-12)
    assert amplifier.bias_time(5e-12, 0.7, 10e-6) == pytest.approx(0.35e-6, rel=1e-12)


@pytest.mark.parametrize("step", [0.84, -0.84])
def test_slew_time_of_either_step(step):
    print(f"4 pF slewed {step:+g} V by 20 uA")
    assert amplifier.slew_time(4e-12, step, 20e-6) == pytest.approx(0.168e-6, rel=1e-12)
    assert amplifier.slew_time(8e-12, step, 20e-6) == pytest.approx(0.336e-6, rel=1e-12)


def test_settle_time_of_round_figures():
    print("0.1 % and 1 % settling of beta 1/17 with 8.5 MHz of GBW, a 500 kHz loop")
    tau = 1 / (2 * math.pi * 500e3)
    assert amplifier.settle_time(1 / 17, 8.5e6) == pytest.approx(math.log(1000) * tau, rel=1e-12)
    assert amplifier.settle_time(1 / 17, 8.5e6, accuracy=1e-2) == pytest.approx(math.log(100) * tau, rel=1e-12)
    assert amplifier.settle_time(1 / 17, 17e6) == pytest.approx(math.log(1000) * tau / 2, rel=1e-12)


def test_capacitances_of_the_drawn_sizes():
    print("Cox of 1260 um2 of sg13_hv_nmos gate, and a 51.6 um square cap_cmim")
    cox = 3.9 * 8.8541878128e-12 / 7.4256e-9
    assert amplifier.gate_capacitance(1260e-12) == pytest.approx(cox * 1260e-12, rel=1e-12)
    assert amplifier.gate_capacitance(1260e-12) == pytest.approx(5.859e-12, rel=1e-3)
    assert amplifier.mim_capacitance(51.6e-6, 51.6e-6) == pytest.approx(1.5e-15 * 51.6**2 + 40e-18 * 4 * 51.6, rel=1e-12)


def test_outputs_asleep_and_settled():
    print("OUT of the rounded fit at Vd = -40 mV, asleep into 100 kOhm and settled at code 32")
    fit = rounded_fit()
    assert amplifier.asleep_output(fit, -0.04) == pytest.approx(1.67 * 100 / 967, rel=1e-12)
    assert amplifier.asleep_output(fit, 0.04) == pytest.approx(1.63 * 100 / 967, rel=1e-12)
    assert amplifier.settled_output(fit, -0.04) == pytest.approx(1.01, rel=1e-9)
    assert amplifier.settled_output(fit, 0.04) == pytest.approx(2.29, rel=1e-9)


def round_parts():
    return {"nbias_gate_area": 1260e-12, "cc_width": 51.6e-6, "cc_length": 51.6e-6, "iref": 5e-6}


def test_wake_terms_of_the_rounded_fit():
    print("wake-up terms of the rounded fit: 20 uA of tail, 0.69 V on NBIAS, beta 51k/867k, 8.8 MHz")
    fit = rounded_fit()
    terms = amplifier.wake_terms(fit, round_parts())
    step = 1.01 - 1.67 * 100 / 967
    assert terms["bias"] == pytest.approx(amplifier.gate_capacitance(1260e-12) * 0.69 / 5e-6, rel=1e-12)
    assert terms["slew"] == pytest.approx(amplifier.mim_capacitance(51.6e-6, 51.6e-6) * step / 20e-6, rel=1e-9)
    assert terms["settle"] == pytest.approx(math.log(1000) / (2 * math.pi * 51 / 867 * 8.8e6), rel=1e-12)
    assert terms["wake"] == pytest.approx(terms["bias"] + terms["slew"] + terms["settle"], rel=1e-12)
    assert terms["wake"] * 1e6 == pytest.approx(3.10, abs=0.01)


def test_wake_terms_follow_their_inputs():
    print("wake-up terms with twice the reference, half the GBW and twice the tail")
    fit = rounded_fit()
    terms = amplifier.wake_terms(fit, round_parts())
    moved = amplifier.wake_terms(dict(fit, gbw=fit["gbw"] / 2, drain_current=2 * fit["drain_current"]),
                               dict(round_parts(), iref=10e-6))
    assert moved["bias"] == pytest.approx(terms["bias"] / 2, rel=1e-12)
    assert moved["slew"] == pytest.approx(terms["slew"] / 2, rel=1e-12)
    assert moved["settle"] == pytest.approx(terms["settle"] * 2, rel=1e-12)


@pytest.mark.parametrize("name, value", [("iref", 0.0), ("cc_width", -51.6e-6), ("nbias_gate_area", math.nan)])
def test_wake_terms_of_an_impossible_part_fail(name, value):
    print(f"wake-up terms with {name} of {value}")
    with pytest.raises(spice.DeckError, match=name):
        amplifier.wake_terms(rounded_fit(), dict(round_parts(), **{name: value}))


def test_wake_terms_without_a_part_fail():
    print("wake-up terms without IREF")
    parts = round_parts()
    del parts["iref"]
    with pytest.raises(KeyError):
        amplifier.wake_terms(rounded_fit(), parts)


def test_wake_terms_with_a_flat_gbw_fail():
    print("wake-up terms of a fit with no GBW")
    with pytest.raises(spice.DeckError, match="gbw"):
        amplifier.wake_terms(dict(rounded_fit(), gbw=0.0), round_parts())


# Gain-bandwidth and slew rate


def test_gain_bandwidth_of_round_figures():
    print("GBW of 200 uS into 4 pF, then with gm1 doubled and with Cc doubled")
    assert amplifier.gain_bandwidth(200e-6, 4e-12) == pytest.approx(7.957747e6, rel=1e-6)
    assert amplifier.gain_bandwidth(400e-6, 4e-12) == pytest.approx(15.915494e6, rel=1e-6)
    assert amplifier.gain_bandwidth(200e-6, 8e-12) == pytest.approx(3.978874e6, rel=1e-6)


def test_output_capacitance_adds_cc_to_the_load():
    print("C_out of 4 pF of Cc beside the rated 10 pF, then beside 20 pF")
    assert amplifier.output_capacitance(4e-12) == pytest.approx(14e-12, rel=1e-12)
    assert amplifier.output_capacitance(4e-12, load=20e-12) == pytest.approx(24e-12, rel=1e-12)


@pytest.mark.parametrize("i_tail, i_stage, expected", [(20e-6, 84e-6, 5e6), (28e-6, 84e-6, 6e6), (28e-6, 42e-6, 3e6)])
def test_slew_rate_takes_the_smaller_term(i_tail, i_stage, expected):
    print(f"slew rate of {i_tail * 1e6:g} uA into 4 pF and {i_stage * 1e6:g} uA into 14 pF")
    assert amplifier.slew_rate(i_tail, 4e-12, i_stage, 14e-12) == pytest.approx(expected, rel=1e-12)


# Cc of the drawn 51.6 um square cap_cmim, 1.5 fF/um2 and 40 aF/um of edge
ROUND_CC = 1.5e-15 * 51.6**2 + 40e-18 * 4 * 51.6


def test_speed_terms_of_round_figures():
    print("GBW and slew terms of 200 uS, 20 uA of tail and 84 uA in M7 with the drawn Cc")
    fit = {"gm1": 200e-6, "drain_current": 10e-6, "stage_current": 84e-6}
    terms = amplifier.speed_terms(fit, round_parts())
    assert ROUND_CC == pytest.approx(4.002096e-12, rel=1e-6)
    assert terms["gbw"] == pytest.approx(200e-6 / (2 * math.pi * ROUND_CC), rel=1e-12)
    assert terms["gbw"] == pytest.approx(7.9536e6, rel=1e-4)
    assert terms["tail_slew"] == pytest.approx(20e-6 / ROUND_CC, rel=1e-12)
    assert terms["stage_slew"] == pytest.approx(84e-6 / (10e-12 + ROUND_CC), rel=1e-12)
    assert terms["slew"] == terms["tail_slew"]

    # let M7's current set the slew rate
    terms = amplifier.speed_terms(dict(fit, stage_current=42e-6), round_parts())
    assert terms["slew"] == pytest.approx(42e-6 / (10e-12 + ROUND_CC), rel=1e-12)
    assert terms["slew"] == terms["stage_slew"] < terms["tail_slew"]


@pytest.mark.parametrize("name, value", [("stage_current", 0.0), ("gm1", math.nan), ("cc_length", -51.6e-6),
                                         ("drain_current", -10e-6)])
def test_speed_terms_of_an_impossible_input_fail(name, value):
    print(f"GBW and slew terms with {name} of {value}")
    fit = {"gm1": 200e-6, "drain_current": 10e-6, "stage_current": 84e-6}
    parts = round_parts()
    (fit if name in fit else parts)[name] = value
    with pytest.raises(spice.DeckError, match=name):
        amplifier.speed_terms(fit, parts)


def test_speed_terms_without_the_stage_current_fail():
    print("GBW and slew terms of a fit saved before M7's current was read")
    with pytest.raises(KeyError, match="stage_current"):
        amplifier.speed_terms(rounded_fit(), round_parts())


def test_measured_gbw():
    print("GBW of 8.77 MHz with 20 dB a decade, then with a second pole, a flat gain and no gain")
    assert amplifier.measured_gbw({"gbw_mhz": 8.77, "rolloff_db": 19.99}) == pytest.approx(8.77e6, rel=1e-12)
    for rolloff in (30.4, 12.0, -20.0):
        with pytest.raises(spice.DeckError, match="not 20 dB"):
            amplifier.measured_gbw({"gbw_mhz": 8.77, "rolloff_db": rolloff})
    for gbw in (0.0, -8.77):
        with pytest.raises(spice.DeckError, match="not positive"):
            amplifier.measured_gbw({"gbw_mhz": gbw, "rolloff_db": 20.0})
    with pytest.raises(KeyError, match="rolloff_db"):
        amplifier.measured_gbw({"gbw_mhz": 8.77})


TAIL_LIMITED = {"gbw": 9e6, "tail_slew": 5e6, "stage_slew": 6e6, "slew": 5e6}
STAGE_LIMITED = {"gbw": 9e6, "tail_slew": 5e6, "stage_slew": 3e6, "slew": 3e6}
ROUND_GBW = {"gbw_mhz": 8.0, "rolloff_db": 20.0}


def edges(rise, fall):
    return {"slew_rise_v_per_us": rise, "slew_fall_v_per_us": fall}


@pytest.mark.parametrize("rise, fall", [(5.5, 4.0), (4.0, 5.5)])
def test_speed_comparison_of_a_tail_limited_model_takes_the_slower_edge(rise, fall):
    print(f"model at 9 MHz and 5 V/us against 8 MHz and edges of {rise} and {fall} V/us")
    compared = lervane.speed_against_transistors(TAIL_LIMITED, ROUND_GBW, edges(rise, fall))
    assert compared["model_gbw_mhz"] == pytest.approx(9.0, rel=1e-12)
    assert compared["transistor_gbw_mhz"] == pytest.approx(8.0, rel=1e-12)
    assert compared["gbw_delta_pct"] == pytest.approx(12.5, rel=1e-9)
    assert compared["model_slew_v_per_us"] == pytest.approx(5.0, rel=1e-12)
    assert compared["transistor_slew_v_per_us"] == 4.0
    assert compared["slew_delta_pct"] == pytest.approx(25.0, rel=1e-9)
    assert (compared["transistor_slew_rise_v_per_us"], compared["transistor_slew_fall_v_per_us"]) == (rise, fall)


@pytest.mark.parametrize("rise", [2.5, 5.0])
def test_speed_comparison_of_a_stage_limited_model_takes_the_falling_edge(rise):
    print(f"model at 3 V/us, set by M7, against a falling edge of 4 V/us and a rising edge of {rise} V/us")
    compared = lervane.speed_against_transistors(STAGE_LIMITED, ROUND_GBW, edges(rise, 4.0))
    assert compared["transistor_slew_v_per_us"] == 4.0
    assert compared["slew_delta_pct"] == pytest.approx(-25.0, rel=1e-9)


def test_speed_comparison_of_bad_figures_fails():
    print("comparison with a negative falling edge, a missing one and a GBW read beyond a second pole")
    with pytest.raises(spice.DeckError, match="not both positive"):
        lervane.speed_against_transistors(TAIL_LIMITED, ROUND_GBW, edges(5.5, -4.0))
    with pytest.raises(KeyError, match="slew_fall_v_per_us"):
        lervane.speed_against_transistors(TAIL_LIMITED, ROUND_GBW, {"slew_rise_v_per_us": 5.5})
    with pytest.raises(spice.DeckError, match="not 20 dB"):
        lervane.speed_against_transistors(TAIL_LIMITED, {"gbw_mhz": 8.0, "rolloff_db": 30.4}, edges(5.5, 4.0))


# Wake-up parts from the cells and decks


@pytest.mark.parametrize("text, value", [("5u", 5e-6), ("119.77u", 119.77e-6), ("1meg", 1e6), ("1M", 1e-3),
                                         ("1.5e-15", 1.5e-15), ("2k", 2e3), (".5", 0.5), ("-20m", -20e-3)])
def test_spice_numbers(text, value):
    print(f"reading {text}")
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["5uA", "u5", "", "5 u", "5x", "1e"])
def test_garbled_spice_numbers_fail(text):
    print(f"reading '{text}'")
    with pytest.raises(spice.DeckError, match="not a SPICE number"):
        spice.spice_number(text)


def test_wake_parts_of_the_cells():
    print("gate area on NBIAS, Cc and IREF from the schematics and the amplifier deck")
    parts = spice.wake_parts()

    # XM0 is one 20u x 3u unit, the tail 4 and the sink 13
    assert parts["nbias_gate_area"] == pytest.approx(18 * 20e-6 * 3e-6, rel=1e-12)
    assert (parts["cc_width"], parts["cc_length"]) == pytest.approx((51.6e-6, 51.6e-6), rel=1e-12)
    assert parts["iref"] == pytest.approx(5e-6, rel=1e-12)


def copy_cells(folder):
    for cell in spice.BIAS_CELLS:
        (folder / f"{cell}.sp").write_text((ROOT / "cells" / f"{cell}.sp").read_text())


def edit_line(path, start, change):
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(start))
    lines[index:index + 1] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")


def test_gate_area_counts_only_gates_on_the_net(tmp_path):
    print("gate area on NBIAS with the sink's gate moved to OUT1, then with a second tail")
    copy_cells(tmp_path)
    edit_line(tmp_path / "second_stage.sp", "XM7 ", lambda line: [line.replace(" NBIAS ", " OUT1 ", 1)])
    assert spice.gate_area("NBIAS", tmp_path) == pytest.approx(5 * 20e-6 * 3e-6, rel=1e-12)
    edit_line(tmp_path / "diff_pair.sp", "XM5 ", lambda line: [line, line.replace("XM5", "XM5B", 1)])
    assert spice.gate_area("NBIAS", tmp_path) == pytest.approx(9 * 20e-6 * 3e-6, rel=1e-12)


BAD_BIAS_CELLS = {
    "garbled width": ("w=80u", "w=80x", "not a SPICE number"),
    "no length": (" l=3u", "", "has no l"),
}


@pytest.mark.parametrize("case", list(BAD_BIAS_CELLS))
def test_gate_area_of_a_bad_cell_fails(case, tmp_path):
    print(f"gate area on NBIAS with the tail's {case}")
    copy_cells(tmp_path)
    old, new, message = BAD_BIAS_CELLS[case]
    edit_line(tmp_path / "diff_pair.sp", "XM5 ", lambda line: [line.replace(old, new)])
    with pytest.raises(spice.DeckError, match=message):
        spice.gate_area("NBIAS", tmp_path)


def test_gate_area_of_another_device_fails(tmp_path):
    print("gate area on NBIAS with the sink drawn as an sg13_lv_nmos")
    copy_cells(tmp_path)
    edit_line(tmp_path / "second_stage.sp", "XM7 ", lambda line: [line.replace("sg13_hv_nmos", "sg13_lv_nmos")])
    with pytest.raises(spice.DeckError, match="not an sg13_hv_nmos"):
        spice.gate_area("NBIAS", tmp_path)


def test_gate_area_of_an_unused_net_fails(tmp_path):
    print("gate area on NBIAS with every gate moved to VSS")
    copy_cells(tmp_path)
    for cell in spice.BIAS_CELLS:
        path = tmp_path / f"{cell}.sp"
        path.write_text(path.read_text().replace(" NBIAS VSS VSS sg13", " VSS VSS VSS sg13"))
    with pytest.raises(spice.DeckError, match="no device"):
        spice.gate_area("NBIAS", tmp_path)


def test_gate_area_of_a_missing_cell_fails(tmp_path):
    print("gate area from a folder without cells")
    with pytest.raises(spice.DeckError, match="cannot read"):
        spice.gate_area("NBIAS", tmp_path)


@pytest.mark.parametrize("case, change, message", [
    ("missing Cc", lambda line: [], "0 lines of XCC"),
    ("Cc twice", lambda line: [line, line], "2 lines of XCC"),
    ("Cc of another kind", lambda line: [line.replace("cap_cmim", "cap_rfcmim")], "not a cap_cmim"),
    ("garbled Cc", lambda line: [line.replace("l=51.6u", "l=51,6u")], "not a SPICE number"),
])
def test_capacitor_size_of_a_bad_cell_fails(case, change, message, tmp_path):
    print(case)
    copy_cells(tmp_path)
    edit_line(tmp_path / "second_stage.sp", "XCC ", change)
    with pytest.raises(spice.DeckError, match=message):
        spice.capacitor_size("second_stage", "XCC", tmp_path)


@pytest.mark.parametrize("line, value", [("IREF VDD IREF 5u", 5e-6), ("IREF VDD IREF dc 7.5u", 7.5e-6)])
def test_source_value(line, value, tmp_path):
    print(f"reading '{line}'")
    path = tmp_path / "deck.sp"
    path.write_text(f"* deck\n{line}\n.end\n")
    assert spice.source_value(path, "IREF") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("case, text, message", [
    ("missing source", "* deck\n.end\n", "0 lines of IREF"),
    ("source twice", "IREF VDD IREF 5u\nIREF VDD IREF 5u\n", "2 lines of IREF"),
    ("source that is not plain DC", "IREF VDD IREF pwl(0 0 5u 5u)\n", "not a plain DC source"),
    ("garbled value", "IREF VDD IREF 5uu\n", "not a SPICE number"),
])
def test_bad_source_fails(case, text, message, tmp_path):
    print(case)
    path = tmp_path / "deck.sp"
    path.write_text(text)
    with pytest.raises(spice.DeckError, match=message):
        spice.source_value(path, "IREF")


def test_source_of_a_missing_deck_fails(tmp_path):
    print("reading IREF from a deck that does not exist")
    with pytest.raises(spice.DeckError, match="cannot read"):
        spice.source_value(tmp_path / "deck.sp", "IREF")


# Wake deck on a stand-in front end

# OUT follows TARGET through 1 kOhm into the deck's 10 pF || 100 kOhm and its own 100 pF, so the wake is
# a single pole of 1k || 100k times 110 pF. IREF and DECISION get a DC path, which the deck leaves to the cells.
STAND_IN = """* Stand-in front end
.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS
RIREF IREF VSS 100k
RDECISION DECISION VSS 1meg
BTARGET TARGET VSS v = v(PD) > 0.6 ? {asleep} : {awake}
RTARGET TARGET OUT 1k
COUT OUT VSS 100p
.ends front_end
"""


def stand_in_wake(tmp_path, asleep, awake, stand_in=STAND_IN):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "front_end.sp").write_text(stand_in.format(asleep=asleep, awake=awake))
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n.param vdd_core=1.2\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    values = {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice", "root": tmp_path}
    return spice.run_deck("wake", values, tmp_path / "run")


STAND_IN_TAU = 1e3 * 100e3 / 101e3 * 110e-12


def test_wake_deck_of_a_single_pole(tmp_path):
    print("wake deck on a stand-in whose OUT moves from 0.2 V to 1 V with one 109 ns pole")
    figures = stand_in_wake(tmp_path, 0.2, 1.0)
    print(f"  {figures}")
    settled = 1.0 * 100 / 101
    asleep = 0.2 * 100 / 101
    assert figures["out_asleep_v"] == pytest.approx(asleep, rel=1e-3)
    assert figures["out_settled_v"] == pytest.approx(settled, rel=1e-4)

    # PD crosses 0.6 V half-way down its 10 ns edge, and the last sample outside is at most one 20 ns step early
    expected = 5e-9 + STAND_IN_TAU * math.log((settled - asleep) / (1e-3 * settled))
    assert expected - 25e-9 < figures["wake_us"] * 1e-6 <= expected + 2e-9


def test_wake_deck_of_a_falling_output(tmp_path):
    print("wake deck on a stand-in whose OUT falls from 2 V to 1 V")
    figures = stand_in_wake(tmp_path, 2.0, 1.0)
    print(f"  {figures}")
    expected = 5e-9 + STAND_IN_TAU * math.log(1.0 / 1e-3)
    assert expected - 25e-9 < figures["wake_us"] * 1e-6 <= expected + 2e-9


@pytest.mark.parametrize("case, change, message", [
    ("OUT that ignores PD", ("v(PD) > 0.6", "0 > 1"), "never leaves"),
    ("OUT that stays asleep once PD has risen", ("v(PD) > 0.6", "time > 1.5u"), "never leaves"),
    ("OUT that settles with a 3 us pole", ("COUT OUT VSS 100p", "COUT OUT VSS 3n"), "still outside"),
])
def test_wake_deck_of_an_output_that_does_not_wake_fails(case, change, message, tmp_path):
    print(f"wake deck on a stand-in with an {case}")
    stand_in = STAND_IN.replace(*change)
    assert stand_in != STAND_IN
    with pytest.raises(spice.DeckError, match="exited with 1"):
        stand_in_wake(tmp_path, 0.2, 1.0, stand_in)
    assert message in (tmp_path / "run" / "wake.log").read_text()


# GBW and slew decks on stand-ins

# The pair is 100 uS into 10 MOhm at B (OUT1), and the stage an inverting gain of 1000 with 1 pF from OUT1 to
# its output, so GBW = 100 uS / (2 pi 1 pF) times 1000/1001. LAG puts one more pole after the Miller loop.
STAND_IN_AMPLIFIER = """* Stand-in amplifier
.subckt bias_mirrors NBIAS PDH VDD VSS
RNBIAS NBIAS VSS 100k
.ends bias_mirrors
.subckt diff_pair G1 G2 A B MG NBIAS VDD VSS
GPAIR B VSS G2 G1 100u
ROUT1 B VSS 10meg
RMIRROR A VSS 1meg
.ends diff_pair
.subckt second_stage OUT1 OUT NBIAS PDL VDD VSS
ESTAGE DRIVE VSS VSS OUT1 1000
CC OUT1 DRIVE 1p
RLAG DRIVE LAG 1k
CLAG LAG VSS {lag}
EOUT OUT VSS LAG VSS 1
.ends second_stage
"""


def stand_in_gbw(tmp_path, lag):
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n.param vdd_core=1.2\n")
    (tmp_path / "netlist.spice").write_text(STAND_IN_AMPLIFIER.format(lag=lag))
    return spice.run_deck("gbw", {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice"},
                          tmp_path / "run")


def test_gbw_deck_of_a_miller_integrator(tmp_path):
    print("gbw deck on a stand-in of 100 uS, 1 pF and a stage gain of 1000")
    figures = stand_in_gbw(tmp_path, "1f")
    print(f"  {figures}")
    assert figures["gbw_mhz"] * 1e6 == pytest.approx(100e-6 / (2 * math.pi * 1e-12) * 1000 / 1001, rel=1e-4)
    assert figures["rolloff_db"] == pytest.approx(20.0, abs=1e-3)
    assert amplifier.measured_gbw(figures) == pytest.approx(15.8996e6, rel=1e-4)


def test_gbw_deck_with_a_pole_in_the_decade_fails(tmp_path):
    print("gbw deck on the stand-in with one more pole at 30 kHz")
    figures = stand_in_gbw(tmp_path, "5.305n")
    print(f"  {figures}")
    lag = math.hypot(1, 100 / 30) / math.hypot(1, 10 / 30)
    assert figures["rolloff_db"] == pytest.approx(20 + 20 * math.log10(lag), abs=0.01)
    with pytest.raises(spice.DeckError, match="not 20 dB"):
        amplifier.measured_gbw(figures)


# OUT is a buffered ramp that a current of {rise} or {fall} charges into 1 pF toward 16 Vd from VMID,
# held 50 mV inside the rails, so each edge has a known slope.
STAND_IN_SLEW = """* Stand-in front end
.subckt front_end BRP BRN OUT IREF VMID VREFH VREFL D5 D4 D3 D2 D1 D0 HALF TRIM STROBE DECISION PD CHOPCLK VDD VDDL VSS
RIREF IREF VSS 100k
RDECISION DECISION VSS 1meg
BTARGET TARGET VSS v = min(max(v(VMID) + 16 * (v(BRP) - v(BRN)), 0.05), v(VDD) - 0.05)
BRAMP VSS RAMP i = {rise} * max(tanh((v(TARGET) - v(RAMP)) / 0.01), 0) + {fall} * min(tanh((v(TARGET) - v(RAMP)) / 0.01), 0)
CRAMP RAMP VSS 1p
EOUT OUT VSS RAMP VSS 1
RP1 P1 VSS 1meg
RP1B P1B VSS 1meg
RP2 P2 VSS 1meg
RP2B P2B VSS 1meg
.ends front_end
"""


def stand_in_slew(tmp_path, rise, fall, stand_in=STAND_IN_SLEW):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "front_end.sp").write_text(stand_in.format(rise=rise, fall=fall))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "static_fixture.sp").write_text((ROOT / "benches" / "static_fixture.sp").read_text())
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n.param vdd_core=1.2\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    values = {"header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice", "root": tmp_path}
    return spice.run_deck("slew", values, tmp_path / "run")


@pytest.mark.parametrize("rise, fall", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_slew_deck_of_known_ramps(rise, fall, tmp_path):
    print(f"slew deck on a stand-in that charges 1 pF with {rise * 1e6:g} uA up and {fall * 1e6:g} uA down")
    figures = stand_in_slew(tmp_path, rise, fall)
    print(f"  {figures}")
    assert figures["slew_rise_v_per_us"] == pytest.approx(rise / 1e-12 * 1e-6, rel=1e-3)
    assert figures["slew_fall_v_per_us"] == pytest.approx(fall / 1e-12 * 1e-6, rel=1e-3)


def test_slew_deck_of_an_output_that_stops_short_fails(tmp_path):
    print("slew deck on a stand-in whose OUT stops 0.5 V from VMID")
    stand_in = STAND_IN_SLEW.replace("0.05), v(VDD) - 0.05)", "v(VMID) - 0.5), v(VMID) + 0.5)")
    assert stand_in != STAND_IN_SLEW
    with pytest.raises(spice.DeckError, match="slew_rise_v_per_us is not a number"):
        stand_in_slew(tmp_path, 2e-6, 3e-6, stand_in)
    assert re.search(r"meas tran rise_end_s .* failed!", (tmp_path / "run" / "slew.log").read_text())
