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
