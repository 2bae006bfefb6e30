# Trim logic tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SEARCH = ROOT / "rtl" / "trim_sar.sv"
BUILD_PARTS = ["Makefile", "rtl/trim_sar.sv", "rtl/trim_cosim.sv", "benches/trim_logic.sp"]



def need_tools(*names):
    for name in names:
        assert shutil.which(name), f"{name} is not on PATH"


def need_files(*paths):
    for path in paths:
        assert Path(path).is_file(), f"{path} is missing"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", text)}


def run(command, folder, limit):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout[-4000:]}\n{done.stderr[-4000:]}"
    return done.stdout


def icarus(bench, folder, say):
    need_tools("iverilog", "vvp")
    need_files(bench, SEARCH)
    image = folder / f"{bench.stem}.vvp"

    # Compile the bench first so that its timescale covers the design
    run(["iverilog", "-g2012", "-o", str(image), str(bench), str(SEARCH)], folder, 60)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=60)
    for line in done.stdout.splitlines():
        if line.startswith(("group", "FAIL")):
            say(f"  {line}")
    assert done.returncode == 0, done.stdout[-4000:] + done.stderr[-4000:]
    return figures(done.stdout)


def test_reset_leaves_no_unknown_output(tmp_path, say):
    say("reset test in Icarus")
    values = icarus(ROOT / "benches" / "trim_reset_tb.sv", tmp_path, say)
    assert values.get("reset_unknown_bits") == 0, values
    assert values.get("reset_wrong_values") == 0, values
    assert values.get("pd_checks", 0) >= 294, values
    assert values.get("chop_checks", 0) >= 287, values
    assert values.get("failures") == 0, values


def test_search_finds_every_code(tmp_path, say):
    say("trim search against an ideal loop in Icarus")
    values = icarus(ROOT / "benches" / "trim_sar_tb.sv", tmp_path, say)
    assert values.get("cases", 0) >= 64, values
    assert values.get("pd_cases", 0) >= 34, values
    assert values.get("chop_cases", 0) >= 35, values
    assert values.get("failures") == 0, values


def test_make_builds_cosim_library(tmp_path, say):
    need_tools("make", "ngspice", "verilator", "g++")
    need_files(*(ROOT / part for part in BUILD_PARTS), CASES / "trim_cosim_check.sp", CASES / "trim_cosim_chopped.sp")

    # Build from a copy so that the work tree's build/ is left alone
    for part in BUILD_PARTS:
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    say("make the library in a copy of the project")
    run(["make", "build/trim_cosim.so"], tmp_path, 300)
    library = tmp_path / "build" / "trim_cosim.so"
    assert library.is_file(), "make left no build/trim_cosim.so"

    # Run the library in ngspice against a fixed latch answer
    say("  trim in ngspice through d_cosim")
    include = (tmp_path / "benches" / "trim_logic.sp").read_text()
    (tmp_path / "trim_logic.sp").write_text(include.replace("$ROOT", str(tmp_path)))
    shutil.copy(CASES / "trim_cosim_check.sp", tmp_path)
    values = figures(run(["ngspice", "-b", "trim_cosim_check.sp"], tmp_path, 120))
    say(f"  code {values.get('code')}, done at {values.get('done_us')} us")
    assert values.get("code") == 27, values
    assert values.get("done_us", 1e9) < 5.2 + 70, values
    assert values.get("last_strobe_us", 1e9) < values["done_us"], values
    assert values.get("half_v", 0) > 1.1, values
    assert values.get("trim_v", 1) < 0.1, values
    assert values.get("chopclk_v", 1) < 0.1, values

    # Chopped trim with codes 27 and 40, whose mean is 34 without the half step
    say("  chopped trim in ngspice through d_cosim")
    shutil.copy(CASES / "trim_cosim_chopped.sp", tmp_path)
    values = figures(run(["ngspice", "-b", "trim_cosim_chopped.sp"], tmp_path, 120))
    say(f"  codes {values.get('code_chopped')} chopped and {values.get('code_normal')} normal, "
        f"phase 2 from {values.get('phase2_start_us')} to {values.get('phase2_end_us')} us, "
        f"period {values.get('chop_period_us')} us")
    assert values.get("code_chopped") == 34, values
    assert values.get("half_chopped_v", 1) < 0.1, values
    assert values.get("code_normal") == 27, values
    assert values.get("half_normal_v", 0) > 1.1, values
    assert values.get("phase2_start_us") == pytest.approx(63.5, abs=0.1), values
    assert values.get("phase2_end_us") == pytest.approx(119.5, abs=0.1), values
    assert values.get("done_us") == pytest.approx(values.get("phase2_end_us"), abs=0.01), values
    assert values.get("trim_end_us") == pytest.approx(values.get("phase2_end_us"), abs=0.01), values
    assert values.get("last_strobe_us", 1e9) < values["done_us"], values
    assert values.get("first_low_us") == pytest.approx(8, abs=0.05), values
    assert values.get("chop_period_us") == pytest.approx(16, abs=0.05), values
    assert values.get("chopclk_normal_v", 1) < 0.1, values

    say("  make clean")
    run(["make", "clean"], tmp_path, 60)
    assert not (tmp_path / "build").exists(), "make clean left build/"
