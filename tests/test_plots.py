# Datasheet curve measurements

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def single_pole(pole_hz, gain=16.0):
    frequency = np.logspace(1, 8, 141)
    return frequency, gain / np.abs(1 + 1j * frequency / pole_hz)


def test_corner_of_a_single_pole():
    print("finding the -3 dB point of a 100 kHz pole")
    frequency, gain = single_pole(100e3)
    found = plots.falling_crossing(frequency, gain, gain[0] / np.sqrt(2))
    assert found == pytest.approx(100e3, rel=0.01)


def test_corner_follows_the_pole():
    print("finding the -3 dB points of 50 kHz and 200 kHz poles")
    for pole_hz in (200e3, 50e3):
        frequency, gain = single_pole(pole_hz)
        assert plots.falling_crossing(frequency, gain, gain[0] / np.sqrt(2)) == pytest.approx(pole_hz, rel=0.01)


def test_rising_curve_has_no_falling_crossing():
    print("checking that a rising curve gives no -3 dB point")
    frequency, gain = single_pole(100e3)
    assert plots.falling_crossing(frequency, gain[::-1], gain[0] / np.sqrt(2)) is None


def test_value_at_reads_between_points():
    frequency = np.array([10.0, 100.0, 1000.0])
    assert plots.value_at(frequency, np.array([1.0, 2.0, 3.0]), 100.0) == pytest.approx(2.0)
    assert plots.value_at(frequency, np.array([3.0, 2.0, 1.0]), 10 ** 1.5) == pytest.approx(2.5)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS_DIR", tmp_path)
    folder = tmp_path / "noise-tt" / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    return folder


def test_missing_data_fails(run_folder):
    print("reading a run that wrote no data")
    with pytest.raises(plots.PlotError, match="wrote no"):
        plots.read_data("noise", "tt")


def test_empty_data_fails(run_folder):
    (run_folder / "noise.dat").write_text("")
    with pytest.raises(plots.PlotError, match="empty"):
        plots.read_data("noise", "tt")


def test_garbled_data_fails(run_folder):
    print("reading a garbled data file")
    shutil.copy(CASES / "plots_garbled.dat", run_folder / "noise.dat")
    with pytest.raises(plots.PlotError, match="cannot be read"):
        plots.read_data("noise", "tt")


def test_wrong_columns_fail(run_folder):
    (run_folder / "noise.dat").write_text(" 1 2 3\n 4 5 6\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_data("noise", "tt")


def test_good_data_is_read(run_folder):
    (run_folder / "noise.dat").write_text(" 10 500\n 100 200\n")
    assert plots.read_data("noise", "tt")[:, 1].tolist() == [500.0, 200.0]


# Wake-up from power-down


def pd_pulse(time, falls=(100e-6,), high=1.2, edge=10e-9):
    """PD high 20 us before each fall, with 10 ns edges."""
    pd = np.zeros_like(time)
    for fall in falls:
        rise = fall - 20e-6
        pd = np.maximum(pd, high * np.clip(np.minimum((time - rise) / edge, (fall + edge - time) / edge), 0, 1))
    return pd


def waking_out(time, asleep=0.17, settled=1.0, tau=0.3e-6, fall=100e-6):
    """OUT at asleep until PD falls, then settling to settled with one pole."""
    return np.where(time <= fall, asleep, settled - (settled - asleep) * np.exp(-(time - fall) / tau))


def test_falling_edge_of_a_pd_pulse():
    print("finding the falling edge of PD at 100 us, half-way down its 10 ns edge")
    time = np.arange(0, 130e-6, 1e-9)
    assert plots.falling_edge(time, pd_pulse(time)) == pytest.approx(100.005e-6, abs=1e-12)


def test_falling_edge_takes_the_last():
    print("finding the last of two falling edges, at 50 us and 100 us")
    time = np.arange(0, 130e-6, 1e-9)
    assert plots.falling_edge(time, pd_pulse(time, (50e-6, 100e-6))) == pytest.approx(100.005e-6, abs=1e-12)


def test_no_falling_edge():
    print("looking for a falling edge in a PD that only rises, and in one that stays low")
    time = np.linspace(0, 10e-6, 101)
    assert plots.falling_edge(time, np.where(time > 5e-6, 1.2, 0.0)) is None
    assert plots.falling_edge(time, np.zeros_like(time)) is None


def test_window_mean_weights_by_time():
    print("mean of a ramp sampled unevenly, 0 to 4 over 4 s")
    time = np.array([0.0, 0.1, 0.2, 0.3, 2.0, 4.0])
    assert plots.window_mean(time, time.copy(), 0.0, 4.0) == pytest.approx(2.0, rel=1e-12)
    assert plots.window_mean(time, time.copy(), 0.0, 0.3) == pytest.approx(0.15, rel=1e-12)


def test_window_mean_of_an_empty_window_fails():
    print("mean over a window with one sample")
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(plots.PlotError, match="fewer than two"):
        plots.window_mean(time, time.copy(), 1.5, 2.5)


@pytest.mark.parametrize("asleep, settled, tau", [(0.17, 1.0, 0.3e-6), (0.17, 1.0, 0.6e-6), (2.0, 1.0, 0.3e-6)])
def test_wake_time_of_one_pole(asleep, settled, tau):
    print(f"wake-up from {asleep} V to {settled} V with a {tau * 1e9:.0f} ns pole, sampled every 10 ns")
    time = np.arange(90e-6, 125e-6, 10e-9)
    out = waking_out(time, asleep, settled, tau, fall=100.005e-6)
    edge, found, wake = plots.wake_time(time, out, pd_pulse(time))
    assert edge == pytest.approx(100.005e-6, abs=1e-11)
    assert found == pytest.approx(settled, rel=1e-9)
    expected = tau * np.log(abs(settled - asleep) / (1e-3 * settled))
    assert expected - 11e-9 < wake <= expected


@pytest.mark.parametrize("first, second", [(0.05, 0.002), (0.002, 0.05)])
def test_wake_time_takes_the_last_excursion(first, second):
    print(f"wake-up of a settled OUT with excursions of {first} V at 101 us and {second} V at 103 us")
    time = np.arange(90e-6, 125e-6, 10e-9)
    out = np.ones_like(time)
    out[(time > 101e-6) & (time < 101.5e-6)] += first
    out[(time > 103e-6) & (time < 103.5e-6)] -= second
    _, _, wake = plots.wake_time(time, out, pd_pulse(time))
    assert wake == pytest.approx(103.5e-6 - 100.005e-6, abs=11e-9)


BAD_WAKES = {
    "PD that never falls": (lambda time: waking_out(time), lambda time: np.where(time > 80e-6, 1.2, 0.0), "never falls"),
    "OUT that never moves": (lambda time: np.ones_like(time), pd_pulse, "never leaves"),
    "OUT with a 10 us pole": (lambda time: waking_out(time, tau=10e-6), pd_pulse, "still outside"),
    "run that ends before OUT settles": (lambda time: waking_out(time), pd_pulse, "fewer than two"),
}


@pytest.mark.parametrize("case", list(BAD_WAKES))
def test_bad_wake_fails(case):
    print(case)
    out, pd, message = BAD_WAKES[case]
    end = 110e-6 if case.startswith("run") else 125e-6
    time = np.arange(90e-6, end, 10e-9)
    with pytest.raises(plots.PlotError, match=message):
        plots.wake_time(time, out(time), pd(time))


def test_powerdown_data_has_four_columns(tmp_path, monkeypatch):
    print("reading powerdown data with four columns, then with two")
    monkeypatch.setattr(plots, "RUNS_DIR", tmp_path)
    folder = tmp_path / "powerdown-tt" / "spec" / "powerdown" / "tt"
    folder.mkdir(parents=True)
    (folder / "powerdown.dat").write_text(" 0 0.17 0 1.2\n 1e-6 1.0 1e-6 0\n")
    assert plots.read_data("powerdown", "tt")[:, 3].tolist() == [1.2, 0.0]
    (folder / "powerdown.dat").write_text(" 0 0.17\n 1e-6 1.0\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_data("powerdown", "tt")


def test_band_rms_of_white_noise():
    print("10 nV/rtHz white from 0.1 to 10 Hz on a log grid is 10 nV x sqrt(9.9)")
    frequency = np.logspace(-1, 1, 41)
    rms = plots.band_rms(frequency, np.full(41, 10.0), 0.1, 10.0)
    assert rms == pytest.approx(10.0 * np.sqrt(9.9), rel=1e-9)


def test_band_rms_of_flicker_noise():
    print("a density of 1/sqrt(f) integrates to ln(100) in power from 0.1 to 10 Hz")
    frequency = np.logspace(-1, 1, 401)
    rms = plots.band_rms(frequency, 1 / np.sqrt(frequency), 0.1, 10.0)
    assert rms == pytest.approx(np.sqrt(np.log(100)), rel=1e-3)


def test_band_rms_keeps_to_its_band():
    frequency = np.logspace(-2, 2, 81)
    density = np.where(frequency < 0.1, 1e6, 1.0)
    print("a huge density below 0.1 Hz must not count")
    assert plots.band_rms(frequency, density, 0.1, 10.0) == pytest.approx(np.sqrt(9.9), rel=1e-6)


def test_band_rms_needs_both_ends():
    print("a spectrum that starts at 1 Hz cannot give the 0.1 to 10 Hz rms")
    frequency = np.logspace(0, 2, 21)
    with pytest.raises(plots.PlotError):
        plots.band_rms(frequency, np.ones(21), 0.1, 10.0)


def test_step_edges_of_a_square_drive():
    print("a drive from -15 to +15 mV at 1 us and back at 11 us")
    time = np.linspace(0, 20e-6, 2001)
    drive = np.where((time > 1e-6) & (time < 11e-6), 0.015, -0.015)
    rise, fall = plots.step_edges(time, drive)
    assert rise == pytest.approx(1e-6, abs=1e-8)
    assert fall == pytest.approx(11e-6, abs=1e-8)


def test_step_edges_refuse_a_drive_that_falls_first():
    time = np.linspace(0, 20e-6, 2001)
    drive = np.where((time > 1e-6) & (time < 11e-6), -0.015, 0.015)
    print("a drive that falls before it rises")
    with pytest.raises(plots.PlotError):
        plots.step_edges(time, drive)


def test_step_edges_refuse_a_flat_drive():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(plots.PlotError):
        plots.step_edges(time, np.full(201, 0.015))
