# Two rows of fingers with a wiring channel each

import os
import sys
from itertools import combinations

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

TRACK = 0.8
FIRST = 1.0
GAP = 0.6
CLEAR = 1.2
OVERHANG = 0.2
THICK_OXIDE = (44, 0)


def device(kind, width, length, strips, gates, gap=GAP, shift=0.0):
    """One PCell row of fingers: the net of every source or drain strip and of every gate."""
    return {"kind": kind, "width": width, "length": length, "strips": strips, "gates": gates,
            "gap": gap, "shift": shift}


def dummy(kind, width, length, rail):
    return device(kind, width, length, [rail, rail], [rail])


def place(devices, x):
    """Set the x of every device from the left and return the right end."""
    for part in devices:
        x += part["gap"]
        part["x"] = x
        part["pitch"] = part["length"] + 0.38
        x += len(part["gates"]) * part["pitch"] + 0.30
    return x


def pins(devices, rail):
    """Strip and gate columns that go to the channel, as (x, net, kind, device, index)."""
    found = []
    for part in devices:
        for index, net in enumerate(part["strips"]):
            if net != rail:
                found.append((part["x"] + 0.15 + index * part["pitch"], net, "strip", part, index))
        for index, net in enumerate(part["gates"]):
            if net != rail:
                centre = part["x"] + 0.34 + index * part["pitch"] + part["length"] / 2
                found.append((centre + part["shift"], net, "gate", part, index))
    return found


def tracks(found, columns, order):
    """The span of every net in one channel and its track, from the row outwards."""
    spans = {}
    for x, net, *_ in found:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in columns.items():
        if net in spans:
            low, high = spans[net]
            spans[net] = (min(low, x) - 0.3, max(high, x) + 0.3)

    # keep a lone pin's track above the Metal2 minimum area
    for net, (low, high) in spans.items():
        if high - low < 0.6:
            middle = (low + high) / 2
            spans[net] = (middle - 0.3, middle + 0.3)
    index = {net: number for number, names in enumerate(order) for net in names}
    missing = set(spans) - set(index)
    if missing:
        sys.exit(f"layout: no track for {sorted(missing)}")
    return spans, index, len(order)


def separate(spans, index, channel):
    """Refuse two nets whose Metal2 on one track would touch, naming both and the track."""
    for first, second in combinations(sorted(spans), 2):
        if index[first] != index[second]:
            continue
        (first_low, first_high), (second_low, second_high) = spans[first], spans[second]
        if max(first_low, second_low) - OVERHANG <= min(first_high, second_high) + OVERHANG:
            sys.exit(f"layout: {first} and {second} overlap on track {index[first]} of the {channel} channel "
                     f"(Metal2 from {first_low - OVERHANG:.2f} to {first_high + OVERHANG:.2f} um "
                     f"and from {second_low - OVERHANG:.2f} to {second_high + OVERHANG:.2f} um)")


def via1(top, x, y):
    kit.box(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.box(top, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(top, x, y):
    kit.box(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(top, x, y):
    kit.box(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.box(top, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def draw_row(top, devices, rail, side, edge, track_y, rail_y):
    """Place a row with its channel on side (+1 above, -1 below) and its tie rail opposite."""
    for part in devices:
        count = len(part["gates"])
        bottom = edge - part["width"] if side > 0 else edge
        far = bottom if side > 0 else bottom + part["width"]
        part["far"] = far
        kit.device(top, part["kind"], part["x"], bottom,
                   w=f"{part['width'] * count:g}u", l=f"{part['length']:g}u", ng=count)

    # take rail-side strips and gates straight to the tie
    for part in devices:
        far = part["far"]
        for index, net in enumerate(part["strips"]):
            if net == rail:
                x = part["x"] + 0.15 + index * part["pitch"]
                kit.box(top, "Metal1", x - 0.08, far, x + 0.08, rail_y)
        for index, net in enumerate(part["gates"]):
            if net == rail:
                left = part["x"] + 0.34 + index * part["pitch"]
                x = left + part["length"] / 2
                kit.box(top, "GatPoly", left, far, left + part["length"], far - side * 0.75)
                contact(top, x, far - side * 0.6)
                kit.box(top, "Metal1", x - 0.105, far - side * 0.47, x + 0.105, rail_y)

    # run every other strip and gate to its track
    for x, net, kind, part, index in pins(devices, rail):
        y = track_y[net]
        if kind == "strip":
            kit.box(top, "Metal1", x - 0.08, edge, x + 0.08, y)
            via1(top, x, y)
            continue
        left = part["x"] + 0.34 + index * part["pitch"]
        landing = edge + side * 0.65
        if part["shift"]:
            bend = edge + side * 0.45
            kit.box(top, "GatPoly", left, edge, left + part["length"], bend + side * 0.1)
            kit.box(top, "GatPoly", min(left, x - 0.15), bend - 0.1, max(left + part["length"], x + 0.15), bend + 0.1)
            landing = edge + side * 0.85
            kit.box(top, "GatPoly", x - 0.15, bend, x + 0.15, landing)
        else:
            kit.box(top, "GatPoly", left, edge, left + part["length"], landing)
        contact(top, x, landing)
        kit.box(top, "Metal1", x - 0.105, landing - side * 0.2, x + 0.105, y)
        via1(top, x, y)


def tie(top, kind, left, right, y):
    """A 1 um tie strip centred on y with Metal1 along its length."""
    kit.device(top, kind, left, y - 0.5, w=f"{right - left:.2f}u", l="1u")
    kit.box(top, "Metal1", left + 0.08, y - 0.35, right - 0.08, y + 0.35)


def cover(top, layer, left, right, y1, y2):
    shape = db.DBox(left, min(y1, y2), right, max(y1, y2))
    top.shapes(top.layout().layer(*layer)).insert(shape)


def route(top, lower_rows, upper_rows, orders, columns, partners, centre, ports):
    """Place both rows, wire both channels and the Metal3 columns between them, and label the ports.

    lower_rows and upper_rows are lists of (devices, rail, tie kind, thick oxide) that share one
    channel each, and rows of one side that share a rail share one tie strip. orders lists the
    nets of each track of the lower and the upper channel, from its row outwards, and columns
    gives the x of the Metal3 column of every net that has pins in both channels.
    """
    lower = [pin for devices, rail, *_ in lower_rows for pin in pins(devices, rail)]
    upper = [pin for devices, rail, *_ in upper_rows for pin in pins(devices, rail)]
    both = {net for _, net, *_ in lower} & {net for _, net, *_ in upper}
    if set(columns) != both:
        sys.exit(f"layout: columns given for {sorted(columns)}, nets in both channels {sorted(both)}")
    lower_spans, lower_index, lower_count = tracks(lower, columns, orders[0])
    upper_spans, upper_index, upper_count = tracks(upper, columns, orders[1])

    # stretch each track of a pair to the mirror image of its partner's
    # A common-centroid pair brings its two drains out at different places along the row.
    # Equal tracks still give both nets the same overlap with their neighbours.
    for spans in (lower_spans, upper_spans):
        for first, second in partners:
            if first in spans and second in spans:
                low = min(spans[first][0], 2 * centre - spans[second][1])
                high = max(spans[first][1], 2 * centre - spans[second][0])
                spans[first] = (low, high)
                spans[second] = (2 * centre - high, 2 * centre - low)

    # refuse nets that would short on a shared track
    separate(lower_spans, lower_index, "lower")
    separate(upper_spans, upper_index, "upper")

    # stack the channels
    lower_edge = 0.0
    lower_y = {net: lower_edge + FIRST + number * TRACK for net, number in lower_index.items()}
    top_of_lower = lower_edge + FIRST + max(lower_count - 1, 0) * TRACK
    upper_edge = top_of_lower + 2 * FIRST + max(upper_count - 1, 0) * TRACK + TRACK
    upper_y = {net: upper_edge - FIRST - number * TRACK for net, number in upper_index.items()}

    # draw the rows with their ties, wells and thick oxide
    rails = {}
    for rows, side, edge, track_y in ((lower_rows, 1, lower_edge, lower_y), (upper_rows, -1, upper_edge, upper_y)):
        for devices, rail, kind, thick in rows:
            heights = max(part["width"] for part in devices)
            rail_y = edge - side * (heights + CLEAR + 0.5)
            left = devices[0]["x"]
            right = devices[-1]["x"] + len(devices[-1]["gates"]) * devices[-1]["pitch"] + 0.30
            key = (side, rail)
            if key in rails:
                rail_y = rails[key][0]
                rails[key] = (rail_y, kind, min(rails[key][2], left), max(rails[key][3], right))
            else:
                rails[key] = (rail_y, kind, left, right)
            draw_row(top, devices, rail, side, edge, track_y, rail_y)
            if thick:
                cover(top, THICK_OXIDE, left - 0.62, right + 0.62, edge + side * 0.62, edge - side * (heights + 0.62))
            if kind == "ntap1":
                cover(top, kit.LAYERS["pSD"], left - 0.18, right + 0.18, edge + side * 0.4, edge - side * (heights + 0.4))
    for (side, rail), (rail_y, kind, left, right) in rails.items():
        tie(top, kind, left - 0.5, right + 0.5, rail_y)
        if kind == "ntap1":
            edge = upper_edge if side < 0 else lower_edge
            cover(top, kit.LAYERS["NWell"], left - 1.0, right + 1.0, edge + side * 0.62, rail_y - side * 0.8)
        kit.pin(top, "Metal1", rail, left, rail_y - 0.35, left + 1.5, rail_y + 0.35)

    # lay the tracks and the columns
    for spans, track_y in ((lower_spans, lower_y), (upper_spans, upper_y)):
        for net, (low, high) in spans.items():
            kit.box(top, "Metal2", low - OVERHANG, track_y[net] - 0.15, high + OVERHANG, track_y[net] + 0.15)
    for net, x in columns.items():
        via2(top, x, lower_y[net])
        via2(top, x, upper_y[net])
        kit.box(top, "Metal3", x - 0.15, lower_y[net] - 0.145, x + 0.15, upper_y[net] + 0.145)

    # label the ports at the left end of their tracks
    for net in ports:
        spans, track_y = (lower_spans, lower_y) if net in lower_spans else (upper_spans, upper_y)
        low = spans[net][0] - OVERHANG
        kit.pin(top, "Metal2", net, low, track_y[net] - 0.15, low + 0.6, track_y[net] + 0.15)


