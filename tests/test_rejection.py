# Rejection and noise decks on a linear stand-in

import math
from pathlib import Path

import numpy as np
import pytest

from stand_in import run_deck as run_on_stand_in

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "rejection_front_end.sp"

BOLTZMANN = 1.38064852e-23
KELVIN = 300.15
POLE_HZ = 1 / (2 * math.pi * 10 * 100e-9)
HIGH_PASS_HZ = 1 / (2 * math.pi * 10e3 * 1e-9)
SHAPED_HZ = 1 / (2 * math.pi * 1e6 * 159.1549e-9)


def gain_vd(frequency):
    return 16 / (1 + 1j * frequency / POLE_HZ)


def high_pass(frequency):
    return (1j * frequency / HIGH_PASS_HZ) / (1 + 1j * frequency / HIGH_PASS_HZ)


def low_pass(frequency):
    return 1 / (1 + 1j * frequency / HIGH_PASS_HZ)


def gain_vdd(frequency):
    return 1.6e-3 + 50e-3 * high_pass(frequency)


def gain_cm(frequency):
    return 1e-3 + 20e-3 * high_pass(frequency)


def thermal(ohms):
    return 4 * BOLTZMANN * KELVIN * ohms


def input_density_v2(frequency):
    """Input-referred density squared of the stand-in in the noise deck, V^2/Hz."""
    gain = np.abs(gain_vd(frequency)) ** 2
    bridge = 2 * thermal(1e3) * (1 + np.abs(gain_cm(frequency)) ** 2 / (4 * gain))
    shaped = 16**2 * thermal(1e6) / (1 + (frequency / SHAPED_HZ) ** 2) / gain
    pole = thermal(10) / 256
    supply = (50e-3) ** 2 * thermal(10e3) * np.abs(low_pass(frequency)) ** 2 / gain
    common = (20e-3) ** 2 * thermal(10e3) * np.abs(low_pass(frequency)) ** 2 / gain
    return bridge + shaped + pole + supply + common


def run_deck(bench, folder, stand_in=STAND_IN, gain=16):
    header = f".param vdd=3.3\n.param vdd_core=1.2\n.param gain_vd={gain}\n.temp 27\n.option method=gear reltol=1e-4\n"
    return run_on_stand_in(bench, folder, stand_in, header)


def finite(figures, name):
    value = figures.get(name)
    return isinstance(value, float) and math.isfinite(value)


def dat_columns(path):
    rows = np.loadtxt(path, ndmin=2)
    assert rows.shape[1] == 2, f"{path.name} has {rows.shape[1]} columns"
    return rows[:, 0], rows[:, 1]


def test_psrr_refers_the_supply_gain_by_the_signal_gain(tmp_path):
    print("running benches/psrr.sp on the stand-in, 1.6 mV/V flat plus 50 mV/V above 15.9 kHz")
    result, figures = run_deck("psrr", tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    for name, frequency in (("psrr_10hz_db", 10), ("psrr_100khz_db", 100e3)):
        expected = 20 * math.log10(abs(gain_vd(frequency)) / abs(gain_vdd(frequency)))
        print(f"{name}: {figures[name]:.3f} dB, worked {expected:.3f} dB")
        assert figures[name] == pytest.approx(expected, abs=0.02)
    assert figures["psrr_10hz_db"] == pytest.approx(80.0, abs=0.02)

    print("checking psrr.dat against the worked curve from 1 Hz to 10 MHz")
    frequency, psrr_db = dat_columns(tmp_path / "psrr.dat")
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(10e6)
    expected = 20 * np.log10(np.abs(gain_vd(frequency)) / np.abs(gain_vdd(frequency)))
    assert np.max(np.abs(psrr_db - expected)) < 0.02


def test_cmrr_ac_refers_the_common_mode_gain_by_the_signal_gain(tmp_path):
    print("running benches/cmrr_ac.sp on the stand-in, 1 mV/V flat plus 20 mV/V above 15.9 kHz")
    result, figures = run_deck("cmrr_ac", tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    expected_gain = abs(gain_cm(100e3))
    expected = 20 * math.log10(abs(gain_vd(100e3)) / expected_gain)
    print(f"cmrr_100khz_db: {figures['cmrr_100khz_db']:.3f} dB, worked {expected:.3f} dB")
    assert figures["cmrr_100khz_db"] == pytest.approx(expected, abs=0.02)
    assert figures["cm_gain_100khz"] == pytest.approx(expected_gain, rel=1e-3)

    print("checking cmrr_ac.dat against the worked curve from 1 Hz to 10 MHz")
    frequency, cmrr_db = dat_columns(tmp_path / "cmrr_ac.dat")
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(10e6)
    assert cmrr_db[0] == pytest.approx(20 * math.log10(16e3), abs=0.02)
    expected = 20 * np.log10(np.abs(gain_vd(frequency)) / np.abs(gain_cm(frequency)))
    assert np.max(np.abs(cmrr_db - expected)) < 0.02


def test_noise_refers_and_integrates_a_worked_density(tmp_path):
    print("running benches/noise.sp on the stand-in, 1 kOhm a side plus 1 MOhm below a 1 Hz corner")
    result, figures = run_deck("noise", tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    for name, frequency in (("input_1hz_nv_rthz", 1), ("input_10hz_nv_rthz", 10),
                            ("input_1khz_nv_rthz", 1e3), ("input_nv_rthz", 10e3)):
        expected = math.sqrt(input_density_v2(np.array(frequency))) * 1e9
        print(f"{name}: {figures[name]:.4g} nV/rtHz, worked {expected:.4g}")
        assert figures[name] == pytest.approx(expected, rel=2e-3)

    print("integrating the worked density from 0.1 Hz to 10 Hz on a fine grid")
    grid = np.logspace(-1, 1, 200001)
    density = input_density_v2(grid)
    rms_uv = math.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(grid))) * 1e6
    print(f"input_0p1_10hz_uv_rms: {figures['input_0p1_10hz_uv_rms']:.4g} uV, worked {rms_uv:.4g}")
    assert figures["input_0p1_10hz_uv_rms"] == pytest.approx(rms_uv, rel=0.01)
    assert figures["input_0p1_10hz_uv_pp"] == pytest.approx(6.6 * rms_uv, rel=0.01)

    print("checking noise.dat from 0.1 Hz to 1 MHz")
    frequency, spectrum = dat_columns(tmp_path / "noise.dat")
    assert frequency[0] == pytest.approx(0.1) and frequency[-1] == pytest.approx(1e6)
    assert np.allclose(spectrum, np.sqrt(input_density_v2(frequency)) * 1e9, rtol=2e-3)


def test_white_density_integrates_to_its_bandwidth(tmp_path):
    print("running benches/noise.sp with the shaped source taken out, so only the bridge's 1 kOhm a side is left")
    stand_in = tmp_path / "white_front_end.sp"
    text = STAND_IN.read_text()
    assert "ESHAPED N5 VSS SHAPED VSS 16" in text
    stand_in.write_text(text.replace("ESHAPED N5 VSS SHAPED VSS 16", "ESHAPED N5 VSS SHAPED VSS 0"))
    result, figures = run_deck("noise", tmp_path, stand_in=stand_in)
    assert result.returncode == 0, result.stderr[-2000:]
    white = math.sqrt(2 * thermal(1e3))
    print(f"density {figures['input_10hz_nv_rthz']:.4g} nV/rtHz, worked {white * 1e9:.4g}")
    assert figures["input_10hz_nv_rthz"] == pytest.approx(white * 1e9, rel=2e-3)
    rms_uv = white * math.sqrt(9.9) * 1e6
    print(f"rms {figures['input_0p1_10hz_uv_rms']:.5g} uV, worked {rms_uv:.5g}")
    assert figures["input_0p1_10hz_uv_rms"] == pytest.approx(rms_uv, rel=2e-3)


@pytest.mark.parametrize("bench, names", [
    ("psrr", ["psrr_10hz_db", "psrr_100khz_db"]),
    ("cmrr_ac", ["cmrr_100khz_db"]),
    ("noise", ["input_nv_rthz", "input_1hz_nv_rthz", "input_0p1_10hz_uv_rms"]),
])
def test_no_signal_gain_gives_no_figure(tmp_path, bench, names):
    print(f"running benches/{bench}.sp on a stand-in with no gain from Vd")
    result, figures = run_deck(bench, tmp_path, gain=0)
    for name in names:
        print(f"{name}: {figures.get(name, 'not printed')}")
        assert not finite(figures, name)


@pytest.mark.parametrize("bench", ["psrr", "cmrr_ac", "noise"])
def test_missing_macro_gives_no_figure(tmp_path, bench):
    print(f"running benches/{bench}.sp with no front_end definition")
    empty = tmp_path / "empty.sp"
    empty.write_text("* no front_end\n")
    result, figures = run_deck(bench, tmp_path, stand_in=empty)
    print(f"ngspice exited with {result.returncode}, figures {figures}")
    assert not any(finite(figures, name) for name in figures)
