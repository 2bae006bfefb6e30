# Lervane chopped noise estimate

import math
import os
import sys
from pathlib import Path

import numpy as np

# Put the project first, because benches/model.py and benches/model/ would hide the model package.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
from model.chopping import chopped_band_rms  # noqa: E402

DECK = ROOT / "benches" / "chop_noise.sp"
CHOP_HZ = 62.5e3
HARMONICS = 16
POINTS_PER_DECADE = 10
PHASES = {"phase1": "0", "phase2": "{vdd_core}"}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RAILS = {"vdd", "vddl", "vss", "0"}
INSTANCE = "xfe"

# the chopped devices of the schematic: pair (one gate net each) and mirror (one gate net shared)
PAIR = ("XM1", "XM2")
MIRROR = ("XM3", "XM4")


class NetlistError(Exception):
    pass


def statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, names in lower case."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current[0]}")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            if current[0] in found:
                raise NetlistError(f"two definitions of {current[0]}")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise NetlistError(f"{current[0]} has no .ends")
    return found


def mos_devices(text, top="front_end", instance=INSTANCE):
    """Every MOS device inside top, flattened, as dicts of path, model, drain, gate, source, width and length.

    Paths and nets are named as ngspice names them under the instance (xfe.xpair.xm1, xfe.g1,
    xfe.xpair.tail), in lower case, and the ports of top keep their own names (vdd, vss).
    """
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"the netlist has no {top}")
    devices = []

    def expand(cell, path, nets):
        ports, body = cells[cell]
        for line in body:
            if line[0] not in "xX":
                continue
            words = line.split()
            plain = [word for word in words if "=" not in word]
            model = plain[-1].lower()
            connections = [nets.get(net.lower(), "0" if net == "0" else f"{path}.{net.lower()}")
                           for net in plain[1:-1]]
            name = f"{path}.{words[0].lower()}"
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(connections):
                    raise NetlistError(f"{name}: {len(connections)} nets for the {len(inner_ports)} ports of {model}")
                expand(model, name, dict(zip(inner_ports, connections)))
            elif model in MOS_MODELS:
                if len(connections) != 4:
                    raise NetlistError(f"{name}: a {model} with {len(connections)} nets")
                sizes = {}
                for word in words:
                    key, _, value = word.partition("=")
                    if key.lower() in ("w", "l", "m"):
                        try:
                            sizes[key.lower()] = spice.spice_number(value)
                        except spice.DeckError as error:
                            raise NetlistError(f"{name}: {error}") from None
                if "w" not in sizes or "l" not in sizes:
                    raise NetlistError(f"{name}: no w or l")
                drain, gate, source, _ = connections
                devices.append({"path": name, "model": model, "drain": drain, "gate": gate, "source": source,
                                "width": sizes["w"] * sizes.get("m", 1.0), "length": sizes["l"]})

    ports = cells[top][0]
    expand(top, instance, {port: port for port in ports})
    return devices


def schematic_size(name, cells=ROOT / "cells"):
    """Model, width times m and length of one device of cells/diff_pair.sp."""
    path, words = spice.instance_line("diff_pair", name, cells)
    sizes = spice.instance_parameters(path, words)
    return words[5].lower(), sizes["w"] * sizes.get("m", 1.0), sizes["l"]


def gate_groups(devices, model, length):
    """{gate net: (total width, devices)} of the devices of one model and length, rails left out."""
    groups = {}
    for device in devices:
        if device["model"] != model or not math.isclose(device["length"], length, rel_tol=1e-3):
            continue
        if device["gate"] in RAILS:
            continue
        width, members = groups.get(device["gate"], (0.0, []))
        groups[device["gate"]] = (width + device["width"], members + [device])
    return groups


def chopped_devices(text, cells=ROOT / "cells"):
    """The input pair's and the mirror's devices, found by their geometry.

    Each device of the pair has a gate net of its own with the width of M1, and the mirror's
    devices share one gate net with the width of M3 and M4 together. Extracted fingers are
    summed on their gate net, and dummies, whose gates sit on a rail, are left out.
    """
    devices = mos_devices(text)
    pair_model, pair_width, pair_length = schematic_size(PAIR[0], cells)
    mirror_model, mirror_width, mirror_length = schematic_size(MIRROR[0], cells)
    mirror_width += schematic_size(MIRROR[1], cells)[1]

    found = {}
    for role, model, width, length, count in (
        ("pair", pair_model, pair_width, pair_length, 2),
        ("mirror", mirror_model, mirror_width, mirror_length, 1),
    ):
        groups = gate_groups(devices, model, length)
        chosen = [members for total, members in groups.values() if math.isclose(total, width, rel_tol=0.01)]
        if len(chosen) != count:
            sizes = ", ".join(f"{gate} {total * 1e6:.4g}u" for gate, (total, _) in sorted(groups.items()))
            raise NetlistError(
                f"{len(chosen)} gate nets of {model} at l={length * 1e6:.4g}u carry the {role}'s "
                f"{width * 1e6:.4g}u, expected {count} (found {sizes or 'none'})"
            )
        found[role] = [device for members in chosen for device in members]
    return found["pair"], found["mirror"]


def read_raw(path):
    """Names and columns of an ASCII rawfile, names kept in order with repeats.

    A complex file (an ac plot) is read as its real parts, and any imaginary part is refused,
    so it must hold magnitudes only.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise spice.DeckError(f"cannot read {path}: {error}") from None
    header = {}
    start = values_at = None
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            header[key] = value.strip()
        if line.startswith("Variables:"):
            start = index + 1
        if line.startswith("Values:"):
            values_at = index + 1
            break
    if start is None or values_at is None or header.get("Flags") not in ("real", "complex"):
        raise spice.DeckError(f"{path} is not an ASCII rawfile of real or complex vectors")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[start + row].split("\t")[2] for row in range(count)]
        words = " ".join(lines[values_at:]).split()
        if header["Flags"] == "complex":
            pairs = [word.split(",") for word in words]
            words = [pair[0] for pair in pairs]
            if any(len(pair) == 2 and float(pair[1]) != 0 for pair in pairs):
                raise spice.DeckError(f"{path} holds a complex value")
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except (KeyError, IndexError, ValueError) as error:
        raise spice.DeckError(f"{path} is not a complete rawfile: {error}") from None
    if not np.all(np.isfinite(table)):
        raise spice.DeckError(f"{path} holds a value that is not finite")
    return names, table[:, 1:]


def spectra(gain_path, noise_path, devices):
    """Frequencies, gain and the input-referred squared densities of one sweep.

    Returns the total, the chopped devices' sum without flicker and their flicker alone, each the
    output density squared over the gain squared at the same frequency.
    """
    gain_names, gain_table = read_raw(gain_path)
    noise_names, noise_table = read_raw(noise_path)
    frequency = noise_table[:, noise_names.index("frequency")] if "frequency" in noise_names else None
    if frequency is None or "v(gain)" not in gain_names or "onoise_spectrum" not in noise_names:
        raise spice.DeckError(f"{noise_path} or {gain_path} lacks its frequency, gain or onoise_spectrum")
    gain_frequency = gain_table[:, gain_names.index("frequency")]
    if gain_frequency.shape != frequency.shape or not np.allclose(gain_frequency, frequency, rtol=1e-6):
        raise spice.DeckError(f"{gain_path} and {noise_path} are not on the same frequencies")
    gain = gain_table[:, gain_names.index("v(gain)")]
    if np.any(gain <= 0):
        raise spice.DeckError(f"{gain_path}: the gain is not positive at every frequency")

    total = noise_table[:, noise_names.index("onoise_spectrum")] ** 2
    chopped = np.zeros_like(total)
    white = np.zeros_like(total)
    flicker = np.zeros_like(total)
    for device in devices:
        # ngspice names a kit device's noise after the model instance inside its subcircuit
        prefix = f"onoise_n.{device['path']}.n{device['model']}"
        device_total = [noise_table[:, index] for index, name in enumerate(noise_names) if name == prefix]
        sources = [(name, noise_table[:, index]) for index, name in enumerate(noise_names)
                   if name.startswith(prefix + "_")]
        if len(device_total) != 1 or not sources:
            raise spice.DeckError(f"{noise_path}: no noise of {device['path']} under {prefix}")
        flicker_part = sum(column**2 for name, column in sources if name.endswith("_flicker"))
        white_part = sum(column**2 for name, column in sources if not name.endswith("_flicker"))
        if not np.allclose(flicker_part + white_part, device_total[0] ** 2, rtol=1e-6, atol=0):
            raise spice.DeckError(f"{noise_path}: the sources of {device['path']} do not add up to its total")
        chopped += device_total[0] ** 2
        white += white_part
        flicker += flicker_part
    outside = total - chopped
    if np.any(outside < 0):
        raise spice.DeckError(f"{noise_path}: the chopped devices give more noise than the whole front end")
    return frequency, outside / gain**2, white / gain**2, flicker / gain**2


def phase_noise(name, level, header, netlist, folder, devices):
    """Chopped and unchopped rms noise in V from 0.1 to 10 Hz, and the folded flicker density, in one phase."""
    parts = ("band_gain", "band_noise", "harmonic_gain", "harmonic_noise")
    files = {part: folder / f"{name}_{part}.raw" for part in parts}

    # clear the spectra of an earlier run
    for path in files.values():
        path.unlink(missing_ok=True)

    values = {
        "header": header, "netlist": netlist, "phase": level, "name": name, "points": POINTS_PER_DECADE,
        "harmonics": HARMONICS, "chop_hz": f"{CHOP_HZ:g}", "top_hz": f"{CHOP_HZ * (2 * HARMONICS - 1):g}",
    }
    spice.simulate(name, spice.fill(DECK.read_text(), values), folder, ())
    band, outside, white, flicker = spectra(files["band_gain"], files["band_noise"], devices)
    harmonic, _, _, harmonic_flicker = spectra(files["harmonic_gain"], files["harmonic_noise"], devices)
    expected = CHOP_HZ * (2 * np.arange(HARMONICS) + 1)
    if harmonic.shape != expected.shape or not np.allclose(harmonic, expected, rtol=1e-6):
        raise spice.DeckError(f"{files['harmonic_noise']} is not on the odd harmonics of {CHOP_HZ:g} Hz")

    chopped = chopped_band_rms(band, outside, white, harmonic_flicker)
    unchopped = chopped_band_rms(band, outside + white + flicker, np.zeros_like(band), [0.0])
    folded = chopped_band_rms(band, np.zeros_like(band), np.zeros_like(band), harmonic_flicker)
    return chopped, unchopped, folded / math.sqrt(band[-1] - band[0])


def run():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise spice.DeckError(f"not set: {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # find the chopped devices in the netlist that the run was given
    pair, mirror = chopped_devices(netlist.read_text())
    for role, devices in (("pair", pair), ("mirror", mirror)):
        print(f"chop_noise: {role} {' '.join(device['path'] for device in devices)}", file=sys.stderr)

    # estimate each held phase
    figures = {"pair_devices": len(pair), "mirror_devices": len(mirror)}
    worst = 0.0
    for name, level in PHASES.items():
        chopped, unchopped, folded = phase_noise(name, level, header, netlist, folder, pair + mirror)
        figures[f"{name}_uv_rms"] = chopped * 1e6
        figures[f"{name}_unchopped_uv_rms"] = unchopped * 1e6
        figures[f"{name}_folded_nv_rthz"] = folded * 1e9
        worst = max(worst, chopped)
    figures["noise_uv_rms"] = worst * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        run()
    except (NetlistError, spice.DeckError, ValueError, OSError) as error:
        sys.exit(f"chop_noise: {error}")
