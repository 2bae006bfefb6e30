# Chopped noise folding and the noise bench's netlist reading

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model.chopping import chopped_band_rms

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHOP_HZ = 62.5e3
BAND = np.geomspace(0.1, 10, 41)
ZETA3 = 1.2020569031595942

spec = importlib.util.spec_from_file_location("chop_noise", ROOT / "benches" / "chop_noise.py")
chop_noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chop_noise)


def harmonics(count):
    return CHOP_HZ * (2 * np.arange(count) + 1)


def test_white_noise_outside_the_chopper_integrates_over_the_band():
    print("10 nV/rtHz outside the chopper, nothing chopped, 0.1 to 10 Hz")
    rms = chopped_band_rms(BAND, np.full(BAND.size, 1e-16), np.zeros(BAND.size), [0.0])
    print(f"rms {rms * 1e9:.4f} nV, worked {1e-8 * math.sqrt(9.9) * 1e9:.4f} nV")
    assert rms == pytest.approx(1e-8 * math.sqrt(9.9), rel=1e-9)


def test_flicker_in_one_over_f_folds_to_its_closed_form():
    print("chopped flicker K / f at 2,000 odd harmonics of 62.5 kHz")
    coefficient = 1e-12
    rms = chopped_band_rms(BAND, np.zeros(BAND.size), np.zeros(BAND.size), coefficient / harmonics(2000))
    # 2 sum (2 / (pi k))^2 / k over odd k is 7 zeta(3) / pi^2
    folded = 7 * ZETA3 / math.pi**2 * coefficient / CHOP_HZ
    print(f"rms {rms * 1e9:.4f} nV, worked {math.sqrt(folded * 9.9) * 1e9:.4f} nV")
    assert rms == pytest.approx(math.sqrt(folded * 9.9), rel=1e-4)


def test_white_noise_folds_back_to_itself():
    print("a flat density at 2,000 odd harmonics folds onto the band unchanged")
    density = 4e-16
    rms = chopped_band_rms(BAND, np.zeros(BAND.size), np.zeros(BAND.size), np.full(2000, density))
    print(f"rms {rms * 1e9:.4f} nV, worked {math.sqrt(density * 9.9) * 1e9:.4f} nV")
    assert rms == pytest.approx(math.sqrt(density * 9.9), rel=1e-3)


def test_first_harmonic_carries_both_sidebands():
    print("flicker at fchop alone folds with 8 / pi^2, and adds to the white parts")
    rms = chopped_band_rms(BAND, np.full(BAND.size, 1e-16), np.full(BAND.size, 2e-16), [1e-15])
    worked = math.sqrt((1e-16 + 2e-16 + 8 / math.pi**2 * 1e-15) * 9.9)
    print(f"rms {rms * 1e9:.4f} nV, worked {worked * 1e9:.4f} nV")
    assert rms == pytest.approx(worked, rel=1e-9)


def schematic_netlist():
    names = ["front_end", "bias_mirrors", "diff_pair", "chopper_in", "chopper_load", "chop_clock", "second_stage",
             "feedback_array", "trim_ladder", "input_short", "strongarm_latch", "level_down", "level_up"]
    return "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in names)


def test_schematic_pair_and_mirror_are_found():
    print("finding M1 to M4 in the schematic front end")
    pair, mirror = chop_noise.chopped_devices(schematic_netlist())
    print(f"pair {[device['path'] for device in pair]}, mirror {[device['path'] for device in mirror]}")
    assert sorted(device["path"] for device in pair) == ["xfe.xpair.xm1", "xfe.xpair.xm2"]
    assert sorted(device["path"] for device in mirror) == ["xfe.xpair.xm3", "xfe.xpair.xm4"]
    assert {device["gate"] for device in pair} == {"xfe.g1", "xfe.g2"}
    assert {device["model"] for device in mirror} == {"sg13_hv_pmos"}


def test_flat_fingers_are_summed_and_dummies_and_m6_left_out():
    print("finding M1 to M4 in a flat extraction with 24 pair fingers, 8 mirror fingers, dummies and M6")
    pair, mirror = chop_noise.chopped_devices((CASES / "chop_front_end_flat.spice").read_text())
    print(f"{len(pair)} pair fingers on {sorted({d['gate'] for d in pair})}, {len(mirror)} mirror fingers")
    assert len(pair) == 24 and {device["gate"] for device in pair} == {"xfe.g1", "xfe.g2"}
    assert len(mirror) == 8 and {device["gate"] for device in mirror} == {"xfe.mg"}
    assert all(device["path"].startswith("xfe.x") for device in pair + mirror)


@pytest.mark.parametrize("change, message", [
    (("X1 A G1 xpair_tail", "X1 A VSS xpair_tail"), "1 gate nets of sg13_hv_nmos"),
    (("X4 A G1 xpair_tail", "X4 A G2 xpair_tail"), "0 gate nets of sg13_hv_nmos .* carry the pair's"),
    (("X27 A MG VDD", "X27 A MG2 VDD"), "0 gate nets of sg13_hv_pmos"),
    ((".subckt front_end", ".subckt front_end_other"), "no front_end"),
    ((".ends", ""), "has no .ends"),
    (("w=25u l=3u pre_layout=0\nX2 ", "l=3u pre_layout=0\nX2 "), "no w or l"),
])
def test_changed_first_stage_is_refused(change, message):
    text = (CASES / "chop_front_end_flat.spice").read_text()
    assert change[0] in text
    print(f"finding M1 to M4 after {change[0]!r} became {change[1]!r}")
    with pytest.raises(chop_noise.NetlistError, match=message):
        chop_noise.chopped_devices(text.replace(change[0], change[1], 1))


def write_raw(path, names, rows, flags="real"):
    lines = ["Title: test", "Plotname: test", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        words = [f"{value!r},0" if flags == "complex" else repr(value) for value in row]
        lines.append(f" {index}\t{words[0]}")
        lines += [f"\t{word}" for word in words[1:]]
    path.write_text("\n".join(lines) + "\n")


DEVICE = {"path": "xfe.xpair.xm1", "model": "sg13_hv_nmos"}
PREFIX = "onoise_n.xfe.xpair.xm1.nsg13_hv_nmos"
NOISE_NAMES = ["frequency", "onoise_spectrum", PREFIX, PREFIX + "_flicker", PREFIX + "_flicker", PREFIX + "_idid"]


def write_spectra(folder, noise_rows=None, gain_rows=None):
    # at 1 Hz the device gives 5 uV of which 3 uV flicker and 4 uV white, out of 13 uV in all
    noise_rows = noise_rows or [[1.0, 13e-6, 5e-6, 0.0, 3e-6, 4e-6], [10.0, 2.6e-6, 1e-6, 0.6e-6, 0.0, 0.8e-6]]
    gain_rows = gain_rows or [[1.0, 16.0], [10.0, 8.0]]
    write_raw(folder / "noise.raw", NOISE_NAMES, noise_rows)
    write_raw(folder / "gain.raw", ["frequency", "v(gain)"], gain_rows, flags="complex")
    return folder / "gain.raw", folder / "noise.raw"


def test_spectra_split_a_device_into_flicker_and_white(tmp_path):
    print("splitting a device of 5 uV (3 uV flicker, 4 uV white) out of 13 uV, gain 16 then 8")
    frequency, outside, white, flicker = chop_noise.spectra(*write_spectra(tmp_path), [DEVICE])
    print(f"outside {outside}, white {white}, flicker {flicker}")
    assert frequency == pytest.approx([1.0, 10.0])
    assert outside == pytest.approx([144e-12 / 256, (2.6e-6**2 - 1e-12) / 64], rel=1e-9)
    assert white == pytest.approx([16e-12 / 256, 0.64e-12 / 64], rel=1e-9)
    assert flicker == pytest.approx([9e-12 / 256, 0.36e-12 / 64], rel=1e-9)


@pytest.mark.parametrize("noise_rows, gain_rows, message", [
    ([[1.0, 13e-6, 6e-6, 0.0, 3e-6, 4e-6], [10.0, 2.6e-6, 1e-6, 0.6e-6, 0.0, 0.8e-6]], None, "do not add up"),
    ([[1.0, 4e-6, 5e-6, 0.0, 3e-6, 4e-6], [10.0, 2.6e-6, 1e-6, 0.6e-6, 0.0, 0.8e-6]], None, "more noise"),
    (None, [[1.0, 16.0], [20.0, 8.0]], "same frequencies"),
    (None, [[1.0, 16.0], [10.0, 0.0]], "not positive"),
])
def test_inconsistent_spectra_are_refused(tmp_path, noise_rows, gain_rows, message):
    print(f"reading spectra that should fail with '{message}'")
    with pytest.raises(chop_noise.spice.DeckError, match=message):
        chop_noise.spectra(*write_spectra(tmp_path, noise_rows, gain_rows), [DEVICE])


def test_a_device_without_noise_is_refused(tmp_path):
    print("asking for the noise of a device that the run does not list")
    with pytest.raises(chop_noise.spice.DeckError, match="no noise of xfe.xpair.xm2"):
        chop_noise.spectra(*write_spectra(tmp_path), [{"path": "xfe.xpair.xm2", "model": "sg13_hv_nmos"}])


def test_truncated_or_complex_rawfiles_are_refused(tmp_path):
    gain, noise = write_spectra(tmp_path)
    print("reading a rawfile cut short, and an ac magnitude with an imaginary part")
    noise.write_text("\n".join(noise.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(chop_noise.spice.DeckError, match="not a complete rawfile"):
        chop_noise.read_raw(noise)
    gain.write_text(gain.read_text().replace("16.0,0", "16.0,1e-3"))
    with pytest.raises(chop_noise.spice.DeckError, match="complex value"):
        chop_noise.read_raw(gain)
    with pytest.raises(chop_noise.spice.DeckError, match="cannot read"):
        chop_noise.read_raw(tmp_path / "missing.raw")


@pytest.mark.parametrize("band, unchopped, white, flicker, message", [
    ([1.0], [1e-16], [0.0], [0.0], "at least two"),
    ([1.0, 0.5], [1e-16, 1e-16], [0.0, 0.0], [0.0], "rising"),
    ([0.0, 1.0], [1e-16, 1e-16], [0.0, 0.0], [0.0], "positive"),
    ([0.1, 10.0], [1e-16], [0.0, 0.0], [0.0], "unchopped density has 1 points"),
    ([0.1, 10.0], [1e-16, 1e-16], [0.0], [0.0], "chopped white density has 1 points"),
    ([0.1, 10.0], [1e-16, 1e-16], [0.0, 0.0], [], "no flicker"),
    ([0.1, 10.0], [1e-16, -1e-16], [0.0, 0.0], [0.0], "unchopped density must be finite"),
    ([0.1, 10.0], [1e-16, 1e-16], [0.0, math.nan], [0.0], "chopped white density must be finite"),
    ([0.1, 10.0], [1e-16, 1e-16], [0.0, 0.0], [math.inf], "harmonic flicker density must be finite"),
])
def test_bad_spectra_are_refused(band, unchopped, white, flicker, message):
    print(f"folding a band of {band} with {unchopped}, {white} and {flicker}")
    with pytest.raises(ValueError, match=message):
        chopped_band_rms(band, unchopped, white, flicker)
