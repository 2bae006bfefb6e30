# Testbenches run on a stand-in for front_end

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = ".include $ROOT/cells/front_end.sp"


def run_deck(bench, folder, stand_in, header, edit=None, timeout=120):
    """Run benches/BENCH.sp with front_end swapped for stand_in after the header lines.

    edit, where given, takes the deck's text first. Returns ngspice's result and its
    "name = value" lines, as floats where they read as numbers.
    """
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if edit:
        deck = edit(deck)
    assert INCLUDE in deck, f"benches/{bench}.sp does not include cells/front_end.sp"
    title, body = deck.split("\n", 1)
    body = body.replace(INCLUDE, f".include {stand_in}").replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(f"{title}\n{header}{body}")

    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = match.group(2)
    return result, figures
