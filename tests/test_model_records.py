# Model noise spectra

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402


def test_wrdata_pairs_are_read():
    print("reading three points of a closed-loop gain")
    rows = spice.read_columns(CASES / "model_gain.txt", 2)
    assert [row[0] for row in rows] == pytest.approx([10.0, 12.589254118, 15.848931925])
    assert rows[2][1] == pytest.approx(15.992387359)


def test_complex_columns_fail():
    print("reading a gain written as real and imaginary parts")
    with pytest.raises(spice.DeckError, match="2 finite numbers"):
        spice.read_columns(CASES / "model_gain_complex.txt", 2)


def test_garbled_spectrum_fails():
    print("reading a spectrum with a nan")
    with pytest.raises(spice.DeckError, match="finite"):
        spice.read_columns(CASES / "model_noise_garbled.txt", 2)


def test_truncated_spectrum_fails():
    print("reading a spectrum cut off in its last line")
    with pytest.raises(spice.DeckError, match=":4 does not hold"):
        spice.read_columns(CASES / "model_noise_truncated.txt", 2)


def test_missing_and_empty_spectra_fail(tmp_path):
    print("reading a spectrum that was never written, then an empty one")
    with pytest.raises(spice.DeckError, match="cannot read"):
        spice.read_columns(tmp_path / "amplifier_noise.txt", 2)
    (tmp_path / "amplifier_noise.txt").write_text("\n")
    with pytest.raises(spice.DeckError, match="empty"):
        spice.read_columns(tmp_path / "amplifier_noise.txt", 2)


def test_output_noise_is_divided_by_the_gain():
    print("referring 16 uV and 40 uV through gains of 16 and 8")
    amplifier = [[10.0, 2e-8], [100.0, 1e-8]]
    output = [[10.0, 16e-6], [100.0, 40e-6]]
    gain = [[10.0, 16.0], [100.0, 8.0]]
    frequency, density, transistor = spice.refer_spectra(amplifier, output, gain)
    assert frequency == [10.0, 100.0]
    assert density == [2e-8, 1e-8]
    assert transistor == pytest.approx([1e-6, 5e-6])


def test_shifted_or_short_sweeps_fail():
    print("combining sweeps that do not line up")
    amplifier = [[10.0, 2e-8], [100.0, 1e-8]]
    output = [[10.0, 16e-6], [100.0, 40e-6]]
    with pytest.raises(spice.DeckError, match="gain sweep"):
        spice.refer_spectra(amplifier, output, [[10.0, 16.0], [125.9, 8.0]])
    with pytest.raises(spice.DeckError, match="output noise sweep"):
        spice.refer_spectra(amplifier, output[:1], [[10.0, 16.0], [100.0, 8.0]])


def test_zero_gain_fails():
    print("referring the output noise through a gain of zero")
    amplifier = [[10.0, 2e-8], [100.0, 1e-8]]
    output = [[10.0, 16e-6], [100.0, 40e-6]]
    with pytest.raises(spice.DeckError, match="not positive"):
        spice.refer_spectra(amplifier, output, [[10.0, 16.0], [100.0, 0.0]])


@pytest.mark.parametrize(
    "deck, written",
    [
        ("amplifier_spectrum", ["amplifier_noise.txt"]),
        ("closed_loop_spectrum", ["closed_loop_gain.txt", "closed_loop_noise.txt"]),
    ],
)
def test_spectrum_decks_write_single_scale_pairs(deck, written):
    print(f"filling {deck} and listing what it writes")
    text = spice.fill((spice.DECKS / f"{deck}.sp").read_text(), {"header": "h", "netlist": "n", "root": ROOT})
    control = text[text.index(".control"):text.index(".endc")]
    assert "set wr_singlescale" in control
    assert sorted(re.findall(r"^wrdata (\S+) \S+$", control, re.MULTILINE)) == written
    assert control.count("dec 10 10 1meg") == len(written)
