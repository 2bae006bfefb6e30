# Lervane model decks and fit

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation interrupted|no simulations run|doanalyses|aborted"
    r"|timestep too small|checkvalid|unable to find definition|unknown subckt|could not find",
    re.IGNORECASE,
)
PLACEHOLDER = re.compile(r"<<(\w+)>>")

EXPECTED = {
    "amplifier": (
        "vp_v", "vn_v", "out_v", "tail_v", "mirror_v", "nbias_v", "out1_v", "tail_ua", "offset_mv", "ad1", "a0",
        "a_1k", "rout1", "rout2", "cm_tail", "cm_mirror", "cm_current", "cm_out1", "input_nv_rthz",
    ),
    "devices": (
        "gm1", "gm3", "gm6", "gds2", "gds4", "gds5", "gds6", "gds7", "gmb1", "gds1", "gds3", "dgm12", "dgmb12",
        "dgds12", "dgm34", "vth1_v", "vth5_v", "id1_ua", "id5_ua", "id6_ua", "id7_ua",
    ),
    "array": ("r1a", "r1b", "r2a", "r2b"),
    "trim_parts": ("code32_v", "switch_ron", "ladder_rout", "code32_half_v", "code0_v", "code63_v"),
    "latch": ("latch_rise_mv", "latch_fall_mv", "latch_centre_mv"),
    "closed_loop": ("gain_100", "gain_error_pct", "gain_10k", "input_nv_rthz"),
    "loop_gain": ("loop_dc_db", "phase_margin_deg"),
    "cmrr": ("cmrr_db",),
    "wake": ("out_asleep_v", "out_settled_v", "wake_us"),
    "gbw": ("gbw_mhz", "rolloff_db"),
    "slew": ("slew_rise_v_per_us", "slew_fall_v_per_us"),
}

# each amplifier device that the devices deck copies: (cell, instance)
DEVICES = {
    "m1": ("diff_pair", "XM1"),
    "m2": ("diff_pair", "XM2"),
    "m3": ("diff_pair", "XM3"),
    "m4": ("diff_pair", "XM4"),
    "m5": ("diff_pair", "XM5"),
    "m6": ("second_stage", "XM6"),
    "m7": ("second_stage", "XM7"),
}


# cells that hold the devices on NBIAS, and the compensation capacitor
BIAS_CELLS = ("bias_mirrors", "diff_pair", "second_stage")
COMPENSATION = ("second_stage", "XCC")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
GATE_MODEL = "sg13_hv_nmos"

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DeckError(RuntimeError):
    pass


def parse_figures(text, expected=()):
    """{name: number} of every "name = number" line of an ngspice log.

    Any error line, a value that is not a finite number, a name printed twice or a missing
    expected name raises DeckError.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line):
            raise DeckError(f"line {number} reports a failure: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figure = float(value)
        except ValueError:
            raise DeckError(f"line {number}: {name} is not a number: '{value}'") from None
        if not math.isfinite(figure):
            raise DeckError(f"line {number}: {name} is {value}")
        if name in figures:
            raise DeckError(f"line {number}: {name} is printed twice")
        figures[name] = figure
    missing = [name for name in expected if name not in figures]
    if missing:
        raise DeckError(f"missing {', '.join(missing)}")
    return figures


def fill(template, values):
    """The template with each <<name>> replaced, every one of them known."""
    unknown = sorted(set(PLACEHOLDER.findall(template)) - set(values))
    if unknown:
        raise DeckError(f"no value for {', '.join(unknown)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def userinit(folder):
    """Point ngspice at a .spiceinit that loads the kit's OSDI models, unless signoff already has."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (osdi / name).is_file()]
    if missing:
        raise DeckError(f"the kit's OSDI models are missing from {osdi}: {', '.join(missing)}")
    folder = Path(folder) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {osdi / name}" for name in OSDI)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())


def device_sizes(cells=ROOT / "cells"):
    """{name: the instance's parameters} of every device in DEVICES, read from its cell's schematic."""
    sizes = {}
    for name, (cell, instance) in DEVICES.items():
        path, words = instance_line(cell, instance, cells)
        parameters = [word for word in words if "=" in word]
        if not parameters:
            raise DeckError(f"{path}: {instance} has no sizes")
        sizes[name] = " ".join(parameters)
    return sizes


def spice_number(text):
    """The value of a SPICE number such as 5u, 1meg or 1.5e-15."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise DeckError(f"'{text}' is not a SPICE number")
    suffix = match.group(2)
    return float(match.group(1)) * SCALE[suffix.lower() if suffix else None]


def cell_instances(cell, cells):
    """The words of every instance line of a cell's schematic, comments left out."""
    path = Path(cells) / f"{cell}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    words = (line.split("$")[0].split() for line in lines)
    return path, [line for line in words if line and line[0][0] in "Xx"]


def instance_line(cell, instance, cells):
    """The path of a cell's schematic and the words of its one line of instance."""
    path, instances = cell_instances(cell, cells)
    found = [words for words in instances if words[0] == instance]
    if len(found) != 1:
        raise DeckError(f"{path} has {len(found)} lines of {instance}, expected one")
    return path, found[0]


def instance_parameters(path, words):
    """{name: value} of the name=value words of one instance line."""
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            parameters[name.lower()] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise DeckError(f"{path}: {words[0]} has no {name}")
    try:
        return {name: spice_number(value) for name, value in parameters.items() if name in ("w", "l", "m")}
    except DeckError as error:
        raise DeckError(f"{path}: {words[0]}: {error}") from None


def gate_area(net, cells=ROOT / "cells", names=BIAS_CELLS):
    """Total W L in m2 of the sg13_hv_nmos devices whose gate is net, over the named cells.

    Any other MOS device on net is refused, because its gate oxide differs.
    """
    area = 0.0
    found = 0
    for cell in names:
        path, instances = cell_instances(cell, cells)
        for words in instances:
            if len(words) < 6 or words[5].lower() not in MOS_MODELS or words[2] != net:
                continue
            if words[5].lower() != GATE_MODEL:
                raise DeckError(f"{path}: {words[0]} on {net} is a {words[5]}, not an {GATE_MODEL}")
            size = instance_parameters(path, words)
            area += size["w"] * size["l"] * size.get("m", 1.0)
            found += 1
    if not found:
        raise DeckError(f"no device of {', '.join(names)} has its gate on {net}")
    return area


def capacitor_size(cell, instance, cells=ROOT / "cells"):
    """Width and length in m of one cap_cmim instance."""
    path, words = instance_line(cell, instance, cells)
    if len(words) < 4 or words[3] != "cap_cmim":
        raise DeckError(f"{path}: {instance} is not a cap_cmim")
    size = instance_parameters(path, words)
    return size["w"], size["l"]


def source_value(path, name):
    """The DC value of source name in a deck, written as NAME N+ N- VALUE or NAME N+ N- dc VALUE."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    if len(found) != 1:
        raise DeckError(f"{path} has {len(found)} lines of {name}, expected one")
    words = found[0]
    if len(words) == 5 and words[3].lower() == "dc":
        words = words[:3] + words[4:]
    if len(words) != 4:
        raise DeckError(f"{path}: {name} is not a plain DC source")
    return spice_number(words[3])


def wake_parts(cells=ROOT / "cells", deck=DECKS / "amplifier.sp"):
    """Gate area on NBIAS and the size of Cc from the schematics, and IREF from the amplifier deck."""
    width, length = capacitor_size(*COMPENSATION, cells)
    return {
        "nbias_gate_area": gate_area("NBIAS", cells),
        "cc_width": width,
        "cc_length": length,
        "iref": source_value(deck, "IREF"),
    }


def simulate(name, text, folder, expected):
    """Write text as deck name into folder, run it in ngspice on one thread and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    userinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    print(f"model: running {deck}", file=sys.stderr)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env=environment, check=False)
    except OSError as error:
        raise DeckError(f"{name}: cannot run ngspice: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    try:
        return parse_figures(result.stdout + result.stderr, EXPECTED[name] if expected is None else expected)
    except DeckError as error:
        raise DeckError(f"{name}: {error}; see {log}") from None


def run_deck(name, values, folder, expected=None):
    """Run the model deck benches/model/NAME.sp with its placeholders filled."""
    return simulate(name, fill((DECKS / f"{name}.sp").read_text(), values), folder, expected)


def bench_text(name, header, netlist):
    """The sign-off testbench benches/NAME.sp with the header and netlist included, as signoff gives it."""
    path = ROOT / "benches" / f"{name}.sp"
    try:
        title, _, body = path.read_text().partition("\n")
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    return f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"


def run_bench(name, header, netlist, folder, expected=None):
    """Run the sign-off testbench benches/NAME.sp on the given header and netlist."""
    return simulate(name, bench_text(name, header, netlist), folder, expected)


def retemper(header, folder, temp_c):
    """A copy of the header in folder with its .temp line set to temp_c."""
    text = Path(header).read_text()
    changed, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp_c:g}", text)
    if count != 1:
        raise DeckError(f"{header} has {count} .temp lines, expected one")
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(changed)
    return path


def fit_decks(header, netlist, folder, temp_c, retune=True):
    """Figures of every fit deck, by deck.

    With retune, the header is copied with its temperature set to temp_c, for runs outside signoff.
    """
    folder = Path(folder)
    if retune:
        header = retemper(header, folder, temp_c)
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve()}
    amplifier = run_deck("amplifier", {**paths, "common_mode": "{vdd/2}"}, folder)
    nodes = {name: f"{amplifier[name]:.9g}" for name in ("vp_v", "tail_v", "mirror_v", "nbias_v", "out1_v", "out_v")}
    nodes["offset_v"] = f"{amplifier['offset_mv'] * 1e-3:.9g}"
    return {
        "amplifier": amplifier,
        "devices": run_deck("devices", {**paths, **nodes, **device_sizes()}, folder),
        "array": run_deck("array", paths, folder),
        "trim_parts": run_deck("trim_parts", paths, folder),
        "latch": run_deck("latch", paths, folder),
    }


def read_columns(path, columns):
    """Rows of a wrdata file as lists of floats, each row exactly columns wide."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DeckError(f"{path}:{number} is not numeric: {line.strip()}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise DeckError(f"{path}:{number} does not hold {columns} finite numbers")
        rows.append(row)
    if not rows:
        raise DeckError(f"{path} is empty")
    return rows


def refer_spectra(amplifier, output, gain):
    """Frequencies, the amplifier's input noise and the closed loop's output noise over its gain.

    Each argument holds (frequency, value) rows as wrdata writes them with wr_singlescale.
    """
    frequency = [row[0] for row in amplifier]
    for name, rows in (("output noise", output), ("gain", gain)):
        if len(rows) != len(frequency) or not all(
            math.isclose(row[0], point, rel_tol=1e-6) for row, point in zip(rows, frequency)
        ):
            raise DeckError(f"the {name} sweep does not share the amplifier noise's frequencies")
    if any(row[1] <= 0 for row in gain):
        raise DeckError("the closed-loop gain is not positive at every frequency")
    transistor = [noise[1] / loop[1] for noise, loop in zip(output, gain)]
    return frequency, [row[1] for row in amplifier], transistor


def noise_spectra(header, netlist, folder):
    """Frequencies, the amplifier's input noise and the transistor closed loop's noise against Vd."""
    folder = Path(folder)
    paths = {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "root": ROOT}
    files = ("amplifier_noise.txt", "closed_loop_noise.txt", "closed_loop_gain.txt")

    # clear the spectra of an earlier run
    # A deck that stops before its wrdata would otherwise leave the old file to be read.
    for name in files:
        (folder / name).unlink(missing_ok=True)

    run_deck("amplifier_spectrum", paths, folder, ())
    run_deck("closed_loop_spectrum", paths, folder, ())
    amplifier, output, gain = (read_columns(folder / name, 2) for name in files)
    return refer_spectra(amplifier, output, gain)
