# Lervane loop broken at the output

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
OUTPUT_GATES = {"out1", "iref"}
PORT = "OUTA"
BENCHES = {
    "loop_gain": ("loop_dc_db", "phase_margin_deg", "unity_khz"),
    "cm_window": ("loop_mid_db", "low_v", "high_v"),
}


class NetlistError(Exception):
    pass


def statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def front_end_lines(text):
    """The .subckt front_end line and the lines inside it."""
    lines = statements(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+front_end\s", line)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of front_end, expected one")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[starts[0]], lines[starts[0] + 1:end]
    raise NetlistError("front_end has no .ends")


def element(line):
    """(name, nets, model, parameters) of an X line; the model is the last word without '='."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    return words[0], plain[1:-1], plain[-1], [word for word in words if "=" in word]


def open_element(line):
    """The line with the second stage's side of OUT moved to OUTA, and what was moved."""
    if not line[0] in "xX":
        return line, None
    name, nets, model, parameters = element(line)
    lower = [net.lower() for net in nets]
    if model.lower() == "second_stage":
        if len(nets) != 6 or lower[1] != "out":
            raise NetlistError(f"{name}: second_stage's output is not on OUT")
        moved = nets[:1] + [PORT] + nets[2:]
        return " ".join([name, *moved, model, *parameters]), "stage"
    if model.lower() in MOS_MODELS and len(nets) == 4 and "out" in (lower[0], lower[2]):
        if lower[1] not in OUTPUT_GATES:
            raise NetlistError(f"{name}: a {model} with its gate on {nets[1]} has a drain or source on OUT")
        moved = [PORT if index in (0, 2) and net.lower() == "out" else net for index, net in enumerate(nets)]
        return " ".join([name, *moved, model, *parameters]), "pmos" if model.lower().endswith("pmos") else "nmos"
    if model.lower() == "cap_cmim" and "out" in lower:
        moved = [PORT if net.lower() == "out" else net for net in nets]
        return " ".join([name, *moved, model, *parameters]), "cc"
    return line, None


def open_front_end(text):
    """front_end_open: front_end with its second stage driving the extra port OUTA.

    OUT is one net inside the macro, so Tian's injection needs the loop cut there. In a schematic
    the second stage's instance is moved; in a flat extraction the drains of M6 and M7 and the plate
    of Cc are, and the array, the latch's gate and the wiring stay on OUT.
    """
    header, body = front_end_lines(text)
    lines, moved = [], []
    for line in body:
        line, kind = open_element(line)
        lines.append(line)
        if kind:
            moved.append(kind)
    schematic = moved == ["stage"]
    flat = "stage" not in moved and {"pmos", "nmos"} <= set(moved) and moved.count("cc") == 1
    if not (schematic or flat):
        counts = {kind: moved.count(kind) for kind in ("stage", "pmos", "nmos", "cc")}
        raise NetlistError(f"the output stage was not found on OUT: moved {counts}")
    ports = header.split()[2:]
    opened = " ".join([".subckt", "front_end_open", *ports, PORT])
    return "\n".join(["* front_end with its loop cut at OUT, written by benches/open_loop.py", opened, *lines,
                      ".ends front_end_open", ""])


def write_open(netlist, folder):
    """front_end_open.spice in folder: the cut front end, then the netlist whose cells a schematic one uses."""
    text = Path(netlist).read_text()
    opened = Path(folder) / "front_end_open.spice"
    opened.write_text(open_front_end(text) + text)
    return opened


def run(bench):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise NetlistError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # cut the loop and run the deck on it
    figures = spice.run_bench(bench, header, write_open(netlist, folder), folder, BENCHES[bench])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: open_loop.py {{{'|'.join(BENCHES)}}}")
    try:
        run(sys.argv[1])
    except (NetlistError, spice.DeckError, OSError) as error:
        sys.exit(f"open_loop: {error}")
