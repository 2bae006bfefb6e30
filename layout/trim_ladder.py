# Trim ladder

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
import klayout.db as db

# Units left to right as (name, net at the top end, net at the bottom end), a dummy at each end.
# Each 2R leg has its two units placed symmetrically about the centre, so a linear gradient
# cancels in every leg, and the legs run from bit 5 at the centre out to the termination at the
# edges. The series arms sit between the legs in pairs of neighbouring bits (R54 and R43 beside
# bit 5), so their gradient errors fall on opposite sides of the centre.
UNITS = [
    ("dummy", "VSS", "VSS"),
    ("RTA", "NH", "LT"), ("RHA", "NH", "LH"), ("R0B", "L0", "S0"), ("R10", "N1", "T1"),
    ("R1A", "N1", "L1"), ("R2B", "L2", "S2"), ("R32", "N3", "T3"), ("R3A", "N3", "L3"),
    ("R4B", "L4", "S4"), ("R54", "REF", "T5"), ("R5A", "REF", "L5"),
    ("R5B", "S5", "L5"), ("R43", "T4", "N4"), ("R4A", "L4", "N4"), ("R3B", "S3", "L3"),
    ("R21", "T2", "N2"), ("R2A", "L2", "N2"), ("R1B", "S1", "L1"), ("R0H", "T0", "N0"),
    ("R0A", "L0", "N0"), ("RHB", "SH", "LH"), ("RTB", "ST", "LT"),
    ("dummy", "VSS", "VSS"),
]

# Gates at each end of the array, left to right, as (kind, nets)
# The series arms alternate between the ends, so every net stays on one end of the array.
TOP_GATES = [
    ("leg", ("S5", "D5", "DB5")), ("series", ("T4", "N3")), ("leg", ("S3", "D3", "DB3")),
    ("series", ("T2", "N1")), ("leg", ("S1", "D1", "DB1")), ("series", ("T0", "NH")),
    ("leg", ("SH", "H", "HB")), ("end", ("ST",)),
]
BOTTOM_GATES = [
    ("leg", ("S0", "D0", "DB0")), ("series", ("T1", "N0")), ("leg", ("S2", "D2", "DB2")),
    ("series", ("T3", "N2")), ("leg", ("S4", "D4", "DB4")), ("series", ("T5", "N4")),
]

# Strap rows at each end, nearest the units first
TOP_ROWS = ["L4", "L2", "L0", "REF", "N3", "N1", "NH", "S5", "T4", "S3", "T2", "S1", "T0", "SH", "ST"]
BOTTOM_ROWS = ["L5", "L3", "L1", "LH", "LT", "N4", "N2", "N0", "T5", "S4", "T3", "S2", "T1", "S0"]

WIDTH = 0.6
UNIT_LENGTH = 119.77
PITCH = 1.5
SLOT = 4.5
FINGER = 0.83
GATE = 0.45
HEIGHT = 6.0

# Heights from the unit ends outwards
ROW_FIRST = 1.0
ROW_PITCH = 1.0
TIE = 16.3
NMOS = 19.0
PMOS = 28.0
WELL_TIE = PMOS + HEIGHT + 1.4
EDGE = WELL_TIE + 2.2

# Heights of the lines inside a transistor row
VREFH_LINE = 0.9
LOCAL_LINE = 2.4
SECOND_LINE = 3.6
VREFL_LINE = 5.1

# Places of the vertical Metal3 lines in a gate slot, from its centre
RIGHT_X = 1.9
LEFT_X = -1.9
GROUND_X = 1.2

LINE = 0.3
RING_SIDE = (len(UNITS) - 1) / 2 * PITCH + 1.5
RING_WIDTH = 1.0
VREFH_X = -RING_SIDE - 2.3
VREFL_X = -RING_SIDE - 3.3
VDD_X = RING_SIDE + 2.3

layout, top = kit.new("trim_ladder")


def column_x(index):
    return (index - (len(UNITS) - 1) / 2) * PITCH


class End:
    """One end of the array, with heights measured outwards from the unit contacts."""

    def __init__(self, base, sign, pad):
        self.base, self.sign, self.pad = base, sign, pad

    def y(self, u):
        return self.base + self.sign * u

    def box(self, name, x1, u1, x2, u2):
        kit.box(top, name, x1, self.y(u1), x2, self.y(u2))

    def via(self, x, u, bottom, upper, columns=1, rows=1):
        kit.via(top, x, self.y(u), bottom, upper, columns, rows)

    def device(self, name, x, u, height=HEIGHT, **params):
        kit.device(top, name, x, min(self.y(u), self.y(u + height)), **params)

    def pin(self, name, net, x1, u1, x2, u2):
        kit.pin(top, name, net, x1, min(self.y(u1), self.y(u2)), x2, max(self.y(u1), self.y(u2)))


END_TOP = End(UNIT_LENGTH + 0.43, +1, UNIT_LENGTH + 0.28)
END_BOTTOM = End(-0.43, -1, -0.28)


def hline(end, name, x1, x2, u):
    end.box(name, min(x1, x2) - LINE / 2, u - LINE / 2, max(x1, x2) + LINE / 2, u + LINE / 2)


def vline(end, name, x, u1, u2):
    end.box(name, x - LINE / 2, min(u1, u2), x + LINE / 2, max(u1, u2))


def gate_bar(end, x, fingers, edge, side, reach):
    """Contact the fingers' gates beyond the Activ edge and run the Metal1 bar out to x = reach.

    Returns the height of the bar's centre line.
    """
    left = x + 0.34 + fingers[0] * FINGER
    right = x + 0.34 + fingers[-1] * FINGER + GATE
    end.box("GatPoly", left, edge + side * 0.1, right, edge + side * 1.0)
    centre = edge + side * 0.6
    for finger in fingers:
        middle = x + 0.34 + finger * FINGER + GATE / 2
        end.box("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    end.box("Metal1", min(left, reach - 0.15), edge + side * 0.35, max(right, reach + 0.15), edge + side * 0.8)
    return edge + side * 0.575


def strip_x(x, index):
    return x + 0.15 + index * FINGER


def row_lines(end, x, base, nets, taps):
    """Tap each strip of a transistor row onto its line; taps maps a net to (line, vertical x)."""
    spans = {}
    for index, net in enumerate(nets):
        sx = strip_x(x, index)
        if net == "VREFH":
            end.via(sx, base + VREFH_LINE, "Metal1", "Metal2")
        elif net == "VREFL":
            end.via(sx, base + VREFL_LINE, "Metal1", "Metal2")
        else:
            spans.setdefault(net, []).append(sx)
    for net, xs in spans.items():
        line, vertical = taps[net]
        if len(xs) == 1 and abs(xs[0] - vertical) < 0.001:
            end.via(vertical, base + line, "Metal1", "Metal3")
            continue
        for sx in xs:
            end.via(sx, base + line, "Metal1", "Metal2")
        hline(end, "Metal2", min(xs + [vertical]), max(xs + [vertical]), base + line)
        end.via(vertical, base + line, "Metal2", "Metal3")


def leg_gate(end, centre, nets):
    """Transmission gates of one 2R leg to VREFH and VREFL; returns where the vertical of S rises to."""
    node, bit, inverse = nets
    nx = centre - (2 * FINGER + 0.3) / 2
    px = centre - (4 * FINGER + 0.3) / 2
    end.device("nmosHV", nx, NMOS, w="12u", l=f"{GATE}u", ng=2)
    end.device("pmosHV", px, PMOS, w="24u", l=f"{GATE}u", ng=4)
    row_lines(end, nx, NMOS, ["VREFH", node, "VREFL"], {node: (LOCAL_LINE, centre)})
    row_lines(end, px, PMOS, [node, "VREFH", node, "VREFL", node], {node: (LOCAL_LINE, centre)})

    # run the bit to the NMOS gate to VREFH and the PMOS gates to VREFL
    low = gate_bar(end, nx, [0], NMOS, -1, centre + RIGHT_X)
    high = gate_bar(end, px, [2, 3], PMOS + HEIGHT, +1, centre + RIGHT_X)
    end.via(centre + RIGHT_X, low, "Metal1", "Metal3")
    end.via(centre + RIGHT_X, high, "Metal1", "Metal3")
    vline(end, "Metal3", centre + RIGHT_X, low - 0.2, EDGE)
    end.pin("Metal3", bit, centre + RIGHT_X - LINE / 2, EDGE - 1.0, centre + RIGHT_X + LINE / 2, EDGE)

    # carry the inverse bit across the gap between the rows
    gate_bar(end, nx, [1], NMOS + HEIGHT, +1, centre)
    gate_bar(end, px, [0, 1], PMOS, -1, centre)
    end.box("Metal1", centre + LEFT_X - 0.15, NMOS + HEIGHT + 0.35, nx + 0.34 + FINGER + GATE, PMOS - 0.35)
    gap = (NMOS + HEIGHT + PMOS) / 2
    end.via(centre + LEFT_X, gap, "Metal1", "Metal3")
    vline(end, "Metal3", centre + LEFT_X, gap - 0.2, EDGE)
    end.pin("Metal3", inverse, centre + LEFT_X - LINE / 2, EDGE - 1.0, centre + LEFT_X + LINE / 2, EDGE)
    return {node: (centre, PMOS + LOCAL_LINE)}


def always_on(end, centre, nmos_fingers, pmos_fingers):
    """Tie an always-on gate pair, the NMOS gate to VDD above and the PMOS gate to VSS below."""
    nx = centre - (nmos_fingers * FINGER + 0.3) / 2
    px = centre - (pmos_fingers * FINGER + 0.3) / 2
    end.device("nmosHV", nx, NMOS, w=f"{6 * nmos_fingers}u", l=f"{GATE}u", ng=nmos_fingers)
    end.device("pmosHV", px, PMOS, w=f"{6 * pmos_fingers}u", l=f"{GATE}u", ng=pmos_fingers)
    supply = gate_bar(end, nx, list(range(nmos_fingers)), NMOS + HEIGHT, +1, centre + LEFT_X)
    ground = gate_bar(end, px, list(range(pmos_fingers)), PMOS, -1, centre + GROUND_X)
    end.via(centre + LEFT_X, supply, "Metal1", "Metal3")
    end.via(centre + LEFT_X, WELL_TIE + 0.5, "Metal1", "Metal3")
    vline(end, "Metal3", centre + LEFT_X, supply - 0.2, WELL_TIE + 0.7)
    end.via(centre + GROUND_X, ground, "Metal1", "Metal3")
    end.via(centre + GROUND_X, TIE + 0.5, "Metal1", "Metal3")
    vline(end, "Metal3", centre + GROUND_X, TIE + 0.3, ground + 0.2)
    return nx, px


def series_gate(end, centre, nets):
    """Always-on gates of one series arm, twice the width of a leg's."""
    tail, node = nets
    nx, px = always_on(end, centre, 2, 4)
    taps = {node: (LOCAL_LINE, centre), tail: (SECOND_LINE, centre + RIGHT_X)}
    row_lines(end, nx, NMOS, [tail, node, tail], taps)
    row_lines(end, px, PMOS, [tail, node, tail, node, tail], taps)
    return {node: (centre, PMOS + LOCAL_LINE), tail: (centre + RIGHT_X, PMOS + SECOND_LINE)}


def end_gate(end, centre, nets):
    """Always-on gates of the termination to VREFL."""
    (node,) = nets
    nx, px = always_on(end, centre, 1, 2)
    vertical = strip_x(nx, 0)
    taps = {node: (LOCAL_LINE, vertical)}
    row_lines(end, nx, NMOS, [node, "VREFL"], taps)
    row_lines(end, px, PMOS, [node, "VREFL", node], taps)
    return {node: (vertical, PMOS + LOCAL_LINE)}


def draw_end(end, gates, rows, side):
    """Gates, strap rows, ties and well of one end of the array."""
    first = -(len(gates) - 1) / 2 * SLOT
    verticals = {}
    for number, (kind, nets) in enumerate(gates):
        centre = first + number * SLOT
        draw = {"leg": leg_gate, "series": series_gate, "end": end_gate}[kind]
        verticals.update(draw(end, centre, nets))
    left = first - SLOT / 2
    right = -left

    # join the unit ends and the gates' verticals on one row a net
    for number, net in enumerate(rows):
        u = ROW_FIRST + number * ROW_PITCH
        xs = []
        for index, unit in enumerate(UNITS):
            if unit[side] == net:
                x = column_x(index)
                end.box("Metal1", x - 0.15, end.sign * (end.pad - end.base), x + 0.15, u + 0.15)
                end.via(x, u, "Metal1", "Metal2")
                xs.append(x)
        if net in verticals:
            x, reach = verticals[net]
            end.via(x, u, "Metal2", "Metal3")
            vline(end, "Metal3", x, u - 0.15, reach)
            xs.append(x)
        if net == "REF":
            xs.append(VREFL_X - 2.0)
            end.pin("Metal2", "REF", VREFL_X - 2.0, u - LINE / 2, VREFL_X - 1.0, u + LINE / 2)
        hline(end, "Metal2", min(xs), max(xs), u)
        print(f"trim_ladder: {net} joins {len(xs)} points")

    # bring the reference lines of both rows out to the side
    for base in (NMOS, PMOS):
        hline(end, "Metal2", VREFH_X, right, base + VREFH_LINE)
        hline(end, "Metal2", VREFL_X, right, base + VREFL_LINE)
        end.via(VREFH_X, base + VREFH_LINE, "Metal2", "Metal3")
        end.via(VREFL_X, base + VREFL_LINE, "Metal2", "Metal3")

    # tie the substrate beside the NMOS row and the well beyond the PMOS row
    end.device("ptap1", -RING_SIDE - RING_WIDTH, TIE, 1.0, w=f"{2 * (RING_SIDE + RING_WIDTH):.2f}u", l="1u")
    end.device("ntap1", left, WELL_TIE, 1.0, w=f"{right - left:.2f}u", l="1u")
    end.box("Metal1", left, WELL_TIE + 0.1, VDD_X + 0.3, WELL_TIE + 0.9)
    end.via(VDD_X, WELL_TIE + 0.5, "Metal1", "Metal3")
    end.box("NWell", left - 0.3, PMOS - 0.7, right + 0.3, WELL_TIE + 1.5)

    # merge the thick-oxide of the PMOS row
    # A narrow termination PMOS beside a leg's PMOS leaves their ThickGateOx 0.47 um apart,
    # under the 0.86 um that TGO.e asks, so one shape covers the whole row.
    oxide = layout.layer(44, 0)
    low, high = sorted((end.y(PMOS - 0.62), end.y(PMOS + HEIGHT + 0.62)))
    top.shapes(oxide).insert(db.DBox(left - 0.2, low, right + 0.2, high))


# place the units
for index, unit in enumerate(UNITS):
    kit.device(top, "rppd", column_x(index) - WIDTH / 2, 0, w=f"{WIDTH}u", l=f"{UNIT_LENGTH}u", b=0)
print(f"trim_ladder: {len(UNITS)} units")

draw_end(END_TOP, TOP_GATES, TOP_ROWS, 1)
draw_end(END_BOTTOM, BOTTOM_GATES, BOTTOM_ROWS, 2)

# close the substrate ring down the sides
low, high = END_BOTTOM.y(TIE + 1.0), END_TOP.y(TIE + 1.0)
for x in (-RING_SIDE - RING_WIDTH, RING_SIDE):
    kit.device(top, "ptap1", x, low + 1.5, w=f"{RING_WIDTH:g}u", l=f"{high - low - 3.0:.2f}u")
    kit.box(top, "Metal1", x, low, x + RING_WIDTH, high)

# tie both ends of the dummies to the ring
for index, unit in enumerate(UNITS):
    if unit[0] == "dummy":
        x = column_x(index)
        for end in (END_TOP, END_BOTTOM):
            end.box("Metal1", x - 0.15, end.sign * (end.pad - end.base), x + 0.15, TIE + 0.5)

# run the references and VDD from end to end
for x in (VREFH_X, VREFL_X):
    kit.box(top, "Metal3", x - 0.2, END_BOTTOM.y(PMOS + VREFL_LINE + 0.2), x + 0.2, END_TOP.y(PMOS + VREFL_LINE + 0.2))
kit.box(top, "Metal3", VDD_X - 0.2, END_BOTTOM.y(WELL_TIE + 0.7), VDD_X + 0.2, END_TOP.y(WELL_TIE + 0.7))

# label the side ports
middle = UNIT_LENGTH / 2
kit.pin(top, "Metal3", "VREFH", VREFH_X - 0.2, middle - 1.0, VREFH_X + 0.2, middle + 1.0)
kit.pin(top, "Metal3", "VREFL", VREFL_X - 0.2, middle - 1.0, VREFL_X + 0.2, middle + 1.0)
kit.pin(top, "Metal3", "VDD", VDD_X - 0.2, middle - 1.0, VDD_X + 0.2, middle + 1.0)
kit.pin(top, "Metal1", "VSS", RING_SIDE, middle - 1.0, RING_SIDE + RING_WIDTH, middle + 1.0)

kit.write(layout)
