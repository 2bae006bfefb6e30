# Chopped-mode decks on a stand-in with known offsets

from pathlib import Path

import pytest

import stand_in

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "chop_front_end.sp"

# the stand-in's offsets: 1.1 mV common to both phases and +-0.55 mV that the chopper swaps
OFFSETS = {"vos_common": 1.1e-3, "vos_chopped": 0.55e-3, "vos_common_per_k": 0.0, "vos_chopped_per_k": 0.0,
           "residue": 0.0, "residue_per_v": 0.0, "chop_always": 1, "chop_in_trim": 0, "chop_out_trim": 0}


def run_deck(bench, folder, edit=None, library=ROOT / "build" / "trim_cosim.so", **changes):
    """Figures of benches/BENCH.sp run on the stand-in, its text first passed through edit."""
    values = {**OFFSETS, **changes}
    header = "".join(f".param {name}={value!r}\n" for name, value in values.items())
    header = f".param vdd=3.3\n.param vdd_core=1.2\n{header}.temp 27\n.option method=gear reltol=1e-4\n"
    logic = (ROOT / "benches" / "trim_logic.sp").read_text()
    (folder / "trim_logic.sp").write_text(logic.replace("$ROOT/build/trim_cosim.so", str(library)))

    # take the logic from the folder, where it names the library under test
    def local_logic(deck):
        deck = edit(deck) if edit else deck
        return deck.replace("$ROOT/benches/trim_logic.sp", "trim_logic.sp")

    result, figures = stand_in.run_deck(bench, folder, STAND_IN, header, edit=local_logic, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return {name: value for name, value in figures.items() if isinstance(value, float)}


def need_logic():
    assert (ROOT / "build" / "trim_cosim.so").is_file(), "build/trim_cosim.so is missing; run make first"


def test_chopped_figures_follow_the_phase_codes(tmp_path):
    need_logic()
    print("chopped whole circuit on the stand-in: 1.1 mV common, +-0.55 mV chopped, 30 uV residue")
    figures = run_deck("chopped", tmp_path, residue=30e-6)
    print({name: figures.get(name) for name in ("c1", "c2", "offset_mv", "error_mv", "ripple_mv",
                                                  "ripple_code_error_mv", "error_normal_mv")})
    # phase 1 keeps codes with -96 + 8 c + 26.4 <= 0 mV, phase 2 with -96 + 8 c + 8.8 <= 0 mV
    assert (figures["c1"], figures["c2"]) == (8, 10)
    # code 9 with the half step puts REF 20 mV low, and 16 (1.1 mV + 30 uV) is 18.08 mV
    assert figures["offset_mv"] == pytest.approx(1.92 / 16, abs=2e-3)
    for name in ("error_negative_mv", "error_positive_mv", "error_rechop_mv"):
        assert figures[name] == pytest.approx(1.92 / 16, abs=2e-3), name
    # normal mode applies code 8 with the half step, 28 mV low against 26.4 mV
    assert figures["error_normal_mv"] == pytest.approx(1.6 / 16, abs=2e-3)
    assert figures["error_mv"] == pytest.approx(1.92 / 16, abs=2e-3)
    # phase 2 sits 16 x 1.1 mV below phase 1, and the codes predict (8 - 10) 8 mV
    for name in ("ripple_offset_mv", "ripple_negative_mv", "ripple_positive_mv", "ripple_rechop_mv"):
        assert figures[name] == pytest.approx(-17.6, abs=0.05), name
    assert figures["ripple_mv"] == pytest.approx(17.6, abs=0.05)
    assert figures["ripple_code_error_mv"] == pytest.approx(1.6, abs=0.05)
    assert all(figures[f"period_{read}_us"] == pytest.approx(16, abs=0.01)
               for read in ("offset", "negative", "positive", "rechop"))


@pytest.mark.parametrize("chopper, ripple, code_error", [
    ({"chop_always": 0, "chop_in_trim": 1}, 0.0, 16.0),
    ({"chop_always": 0, "chop_out_trim": 1}, 17.6, 17.6),
])
def test_a_chopper_that_misses_a_mode_breaks_the_code_ripple(tmp_path, chopper, ripple, code_error):
    need_logic()
    print(f"chopped whole circuit on the stand-in with {chopper}")
    figures = run_deck("chopped", tmp_path, **chopper)
    print({name: figures.get(name) for name in ("c1", "c2", "offset_mv", "ripple_mv", "ripple_code_error_mv")})
    assert figures["ripple_mv"] == pytest.approx(ripple, abs=0.05)
    assert figures["ripple_code_error_mv"] == pytest.approx(code_error, abs=0.05)


def test_chopped_without_the_logic_prints_no_figure(tmp_path):
    print("chopped whole circuit with the logic's library missing, so DONE never rises")
    figures = run_deck("chopped", tmp_path, library=tmp_path / "missing.so")
    print(f"figures printed: {sorted(figures)}")
    for name in ("c1", "c2", "offset_mv", "error_mv", "ripple_mv", "ripple_code_error_mv"):
        assert name not in figures, name


def test_residue_is_read_for_each_signal(tmp_path):
    print("residue deck on the stand-in, residue -20 uV + 0.25 mV/V of Vd")
    figures = run_deck("chop_residue", tmp_path, residue=-20e-6, residue_per_v=2.5e-4)
    print({name: figures.get(name) for name in ("residue_negative_uv", "residue_zero_uv", "residue_positive_uv",
                                                  "residue_uv", "held_ripple_zero_mv")})
    assert figures["residue_negative_uv"] == pytest.approx(-30, abs=0.3)
    assert figures["residue_zero_uv"] == pytest.approx(-20, abs=0.3)
    assert figures["residue_positive_uv"] == pytest.approx(-10, abs=0.3)
    assert figures["residue_uv"] == pytest.approx(30, abs=0.3)
    assert figures["held_ripple_zero_mv"] == pytest.approx(-17.6, abs=0.01)


def test_residue_without_its_last_edge_prints_no_figure(tmp_path):
    print("residue deck whose clock never ends its last chopped period")
    figures = run_deck("chop_residue", tmp_path, edit=lambda deck: deck.replace(" 144u {vdd_core} 144.002u 0)", ")"),
                       residue=-20e-6)
    print(f"figures printed: {sorted(figures)}")
    assert "residue_uv" not in figures
    assert figures["residue_zero_uv"] == pytest.approx(-20, abs=0.3)


def test_drift_follows_the_common_offset_alone(tmp_path):
    print("drift deck on the stand-in, -0.55 mV chopped, 0.1 uV/K common and 0.3 uV/K chopped")
    figures = run_deck("chop_drift", tmp_path, vos_chopped=-0.55e-3, vos_common_per_k=0.1e-6, vos_chopped_per_k=0.3e-6)
    print({name: figures.get(name) for name in ("c1", "c2", "offset_27c_uv", "mean_cold_uv", "mean_hot_uv",
                                                  "drift_uv", "unchopped_drift_uv")})
    # phase 1 keeps codes with -256 + 8 c + 8.8 <= 0 mV, phase 2 with -256 + 8 c + 26.4 <= 0 mV, so the
    # second search must clear bit 1, which the first one kept
    assert (figures["c1"], figures["c2"]) == (30, 28)
    assert figures["offset_27c_uv"] == pytest.approx(-400, abs=0.5)
    assert figures["mean_cold_uv"] == pytest.approx(-6.7, abs=0.05)
    assert figures["mean_hot_uv"] == pytest.approx(5.8, abs=0.05)
    assert figures["drift_uv"] == pytest.approx(6.7, abs=0.05)
    assert figures["phase1_cold_uv"] == pytest.approx(-26.8, abs=0.05)
    assert figures["phase1_hot_uv"] == pytest.approx(23.2, abs=0.05)
    assert figures["unchopped_drift_uv"] == pytest.approx(26.8, abs=0.05)
