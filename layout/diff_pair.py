# Input pair and mirror load

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

N_PITCH = 3.38
P_PITCH = 2.38
N_LENGTH = 3.0
P_LENGTH = 2.0
PAIR_FINGERS = "ABBAABBAABBA"
LOAD_FINGERS = "ABBA"


def width(fingers, pitch):
    """Activ width of a PCell row of fingers."""
    return fingers * pitch + 0.30


def strips(x, fingers, pitch):
    """Centres of the source and drain strips of a row."""
    return [x + 0.15 + index * pitch for index in range(fingers + 1)]


def gates(x, fingers, pitch, length):
    """Left and right edges of every gate of a row."""
    return [(x + 0.34 + index * pitch, x + 0.34 + index * pitch + length) for index in range(fingers)]


def bus(top, metal, x1, x2, y, half=0.4):
    kit.box(top, metal, x1, y - half, x2, y + half)


def riser(top, x, y1, y2):
    """Metal3 from one Metal2 bus to another, with a via stack at each end."""
    kit.box(top, "Metal3", x - 0.4, min(y1, y2) - 0.4, x + 0.4, max(y1, y2) + 0.4)
    kit.via(top, x, y1, "Metal2", "Metal3", 2, 2)
    kit.via(top, x, y2, "Metal2", "Metal3", 2, 2)


def tap(top, x, y):
    """A source or drain strip onto the Metal2 bus at height y."""
    kit.via(top, x, y, "Metal1", "Metal2", 1, 2)


def gate_bar(top, spans, edge, side):
    """Join gates with a GatPoly bar beyond the Activ edge and contact it to Metal1.

    The bar keeps 0.1 um off the Activ and its Metal1 keeps 0.35 um off the strip ends.
    Returns the height of its centre line, where the Metal2 bus and the vias go.
    """
    x1, x2 = spans[0][0], spans[-1][1]
    centre = edge + side * 0.6
    kit.box(top, "GatPoly", x1, edge + side * 0.1, x2, edge + side * 1.0)
    kit.box(top, "Metal1", x1, edge + side * 0.35, x2, edge + side * 0.8)
    for left, right in spans:
        middle = (left + right) / 2
        step = (right - left) / 2 - 0.5
        for x in (middle - step, middle, middle + step):
            kit.box(top, "Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        kit.via(top, middle + step / 2, centre, "Metal1", "Metal2")
    return centre


def tie_dummy(top, x, index, edge, side, pitch, length):
    """Tie the gate of end finger index to both of its strips, beyond the Activ edge on side."""
    left, right = strips(x, index + 1, pitch)[index:index + 2]
    span = (x + 0.34 + index * pitch, x + 0.34 + index * pitch + length)
    centre = edge + side * 0.6
    kit.box(top, "GatPoly", span[0], edge + side * 0.1, span[1], edge + side * 1.0)
    kit.box(top, "Cont", sum(span) / 2 - 0.08, centre - 0.08, sum(span) / 2 + 0.08, centre + 0.08)
    for strip in (left, right):
        kit.box(top, "Metal1", strip - 0.08, edge, strip + 0.08, edge + side * 0.4)
    kit.box(top, "Metal1", left - 0.08, edge + side * 0.35, right + 0.08, edge + side * 0.8)


def label(top, metal, net, x, y):
    """A net name on metal with no pin shape, so that it names the net without making a port."""
    layout = top.layout()
    top.shapes(kit.layer(layout, metal, 25)).insert(db.DText(net, db.DTrans(x, y)))


layout, top = kit.new("diff_pair")

# place the pair row, a dummy finger at each end
# Both end fingers are dummies in the one diffusion, so every active finger has a gate on each
# side and shares both of its strips with a neighbour.
pair_x, pair_y, pair_h = 0.0, 0.0, 25.0
pair_fingers = len(PAIR_FINGERS) * 2 + 2
pair_w = width(pair_fingers, N_PITCH)
centre = pair_x + pair_w / 2
kit.device(top, "nmosHV", pair_x, pair_y, w=f"{pair_fingers * pair_h:g}u", l="3u", ng=pair_fingers)
pair_strips = strips(pair_x, pair_fingers, N_PITCH)
pair_gates = gates(pair_x, pair_fingers, N_PITCH, N_LENGTH)

# place the load row above it
load_y, load_h = 31.0, 25.0
load_fingers = len(LOAD_FINGERS) * 2 + 2
load_w = width(load_fingers, P_PITCH)
load_x = centre - load_w / 2
kit.device(top, "pmosHV", load_x, load_y, w=f"{load_fingers * load_h:g}u", l="2u", ng=load_fingers)
load_strips = strips(load_x, load_fingers, P_PITCH)
load_gates = gates(load_x, load_fingers, P_PITCH, P_LENGTH)

# place the tail as two halves beside the load
# Two bias units sit on each side of the centre line, so the tail current reaches the pair's
# sources from both ends alike. Each half has a dummy finger at each end.
tail_y, tail_h = load_y, 20.0
tail_w = width(4, N_PITCH)
tail_xs = (centre - 19.0 - tail_w, centre + 19.0)
for x in tail_xs:
    kit.device(top, "nmosHV", x, tail_y, w=f"{4 * tail_h:g}u", l="3u", ng=4)

# ring the pair with substrate ties
ring_left = pair_x - 1.11 - 1.0
ring_right = pair_x + pair_w + 1.11
ring_bottom, ring_top = pair_y - 3.0, pair_y + pair_h + 3.0
ring_h = ring_top - ring_bottom
kit.device(top, "ptap1", ring_left, ring_bottom, w="1u", l=f"{ring_h:.2f}u")
kit.device(top, "ptap1", ring_right, ring_bottom, w="1u", l=f"{ring_h:.2f}u")
inner_w = ring_right - ring_left - 3.0
for y in (ring_bottom, ring_top - 1.0):
    kit.device(top, "ptap1", ring_left + 1.5, y, w=f"{inner_w:.2f}u", l="1u")
    kit.box(top, "Metal1", ring_left + 0.5, y + 0.1, ring_left + 2.5, y + 0.9)
    kit.box(top, "Metal1", ring_right - 2.5, y + 0.1, ring_right + 0.5, y + 0.9)

# wire the pair row
# The pair sits common-centroid as ABBA ABBA ABBA, each letter two fingers around one drain strip.
# Every odd strip is a source on TAIL.
tail_bus, out_bus, mirror_bus = pair_y + 12.5, pair_y + 6.5, pair_y + 18.5
first, last = pair_strips[2], pair_strips[-3]
bus(top, "Metal2", pair_strips[0] - 0.4, pair_strips[-1] + 0.4, tail_bus)
bus(top, "Metal2", first - 0.4, last + 0.4, out_bus)
bus(top, "Metal2", first - 0.4, last + 0.4, mirror_bus)
for x in pair_strips[1::2]:
    tap(top, x, tail_bus)
for index, side in enumerate(PAIR_FINGERS):
    drain = pair_strips[2 * index + 2]
    tap(top, drain, mirror_bus if side == "A" else out_bus)

# join the pair's gates, G1 above and G2 below
g1_spans = [pair_gates[2 * index + 1:2 * index + 3] for index, side in enumerate(PAIR_FINGERS) if side == "A"]
g2_spans = [pair_gates[2 * index + 1:2 * index + 3] for index, side in enumerate(PAIR_FINGERS) if side == "B"]
for spans in g1_spans:
    g1_bus = gate_bar(top, spans, pair_y + pair_h, +1)
for spans in g2_spans:
    g2_bus = gate_bar(top, spans, pair_y, -1)
port_x = ring_left - 2.5
bus(top, "Metal2", port_x, pair_gates[-2][1], g1_bus, 0.25)
bus(top, "Metal2", port_x, pair_gates[-2][1], g2_bus, 0.25)

# tie off the pair's dummy fingers below the row
# Each dummy shares a source strip with the pair, so its gate and outer strip go to TAIL too. A gate
# on VSS would leave a device from TAIL to VSS that the schematic does not have. Both ends of the
# row face an A letter, whose gate bar is above, which leaves the space below free.
for index in (0, pair_fingers - 1):
    tie_dummy(top, pair_x, index, pair_y, -1, N_PITCH, N_LENGTH)

# wire the load row
vdd_bus, load_out_bus, load_mirror_bus = load_y + 12.5, load_y + 6.5, load_y + 18.5
tap_left = load_x - 2.0
tap_right = load_x + load_w + 1.0
bus(top, "Metal2", tap_left + 0.1, tap_right + 0.9, vdd_bus)
bus(top, "Metal2", load_strips[2] - 0.4, load_strips[-3] + 0.4, load_out_bus)
bus(top, "Metal2", load_strips[2] - 0.4, load_strips[-3] + 0.4, load_mirror_bus)
for x in load_strips[1::2]:
    tap(top, x, vdd_bus)
for index, side in enumerate(LOAD_FINGERS):
    drain = load_strips[2 * index + 2]
    tap(top, drain, load_mirror_bus if side == "A" else load_out_bus)

# join the active load gates below the row onto MG
active_gates = load_gates[1:-1]
load_gate_bus = gate_bar(top, active_gates, load_y, -1)
bus(top, "Metal2", active_gates[0][0], active_gates[-1][1], load_gate_bus, 0.25)

# tie off the load's dummy fingers above the row, and tie the well to VDD
# Each well tie is 1 um wide (NBL.a) and the two sit at the row's ends, under 14 um from any P+ area.
for index in (0, load_fingers - 1):
    tie_dummy(top, load_x, index, load_y + load_h, +1, P_PITCH, P_LENGTH)
tap_bottom, tap_top = load_y - 1.0, load_y + 26.0
kit.device(top, "ntap1", tap_left, tap_bottom, w="1u", l=f"{tap_top - tap_bottom:.2f}u")
kit.device(top, "ntap1", tap_right, tap_bottom, w="1u", l=f"{tap_top - tap_bottom:.2f}u")
kit.box(top, "NWell", tap_left - 0.5, tap_bottom - 0.5, tap_right + 1.5, tap_top + 0.5)
for x in (tap_left + 0.5, tap_right + 0.5):
    kit.via(top, x, vdd_bus, "Metal1", "Metal2", 2, 2)

# rise from the pair through the load to the chopper side, A and B either side of MG
# Both drain risers run at the same distance from the centre line to the same end beyond the
# load row, and each row places its A and B buses at the same heights, so neither side carries
# more wire. The mirror's gates leave between them on a riser of their own.
riser(top, centre - 2.0, mirror_bus, load_mirror_bus)
riser(top, centre + 2.0, out_bus, load_out_bus)
port_y = load_y + load_h + 4.0
for x, y in ((centre - 2.0, load_mirror_bus), (centre + 2.0, load_out_bus), (centre, load_gate_bus)):
    kit.box(top, "Metal3", x - 0.4, y - 0.4, x + 0.4, port_y + 1.0)
kit.via(top, centre, load_gate_bus, "Metal2", "Metal3", 2, 1)

# wire each tail half
# The outer strip of each half faces its own substrate tie, and the sources and both dummy
# fingers join that tie below the row.
nbias_y = tap_top + 0.2
for number, x in enumerate(tail_xs):
    tail_strips = strips(x, 4, N_PITCH)
    outside = x - 2.11 if number == 0 else x + tail_w + 1.11
    kit.device(top, "ptap1", outside, ring_top + 0.5, w="1u", l=f"{tail_y + tail_h - ring_top - 0.5:.2f}u")
    kit.box(top, "Metal1", outside + 0.1, ring_top - 0.9, outside + 0.9, ring_top + 1.0)
    for index in (0, 3):
        tie_dummy(top, x, index, tail_y, -1, N_PITCH, N_LENGTH)
    kit.box(top, "Metal1", min(tail_strips[0] - 0.08, outside + 0.1), tail_y - 0.8,
            max(tail_strips[-1] + 0.08, outside + 0.9), tail_y - 0.35)
    tap(top, tail_strips[2], tail_y + 2.0)
    riser(top, tail_strips[2], tail_y + 2.0, tail_bus)
    bar = gate_bar(top, gates(x, 4, N_PITCH, N_LENGTH)[1:3], tail_y + tail_h, +1)
    bus(top, "Metal2", x + N_PITCH + 0.34, x + tail_w - N_PITCH - 0.34, bar, 0.25)
    kit.box(top, "Metal2", x + tail_w / 2 - 0.25, bar, x + tail_w / 2 + 0.25, nbias_y + 0.25)

# join both halves over the load onto NBIAS
bus(top, "Metal2", port_x, tail_xs[1] + tail_w / 2 + 0.25, nbias_y, 0.25)

# label the ports and the tail
kit.pin(top, "Metal2", "NBIAS", port_x, nbias_y - 0.25, port_x + 1.5, nbias_y + 0.25)
kit.pin(top, "Metal2", "G2", port_x, g2_bus - 0.25, port_x + 1.5, g2_bus + 0.25)
kit.pin(top, "Metal2", "G1", port_x, g1_bus - 0.25, port_x + 1.5, g1_bus + 0.25)
for net, x in (("A", centre - 2.0), ("MG", centre), ("B", centre + 2.0)):
    kit.pin(top, "Metal3", net, x - 0.4, port_y, x + 0.4, port_y + 1.0)
kit.pin(top, "Metal2", "VDD", tap_left - 2.0, vdd_bus - 0.4, tap_left + 0.1, vdd_bus + 0.4)
middle = pair_y + pair_h / 2
kit.via(top, ring_left + 0.5, middle, "Metal1", "Metal2", 2, 2)
kit.pin(top, "Metal2", "VSS", port_x, middle - 0.4, ring_left + 0.85, middle + 0.4)
label(top, "Metal2", "TAIL", centre, tail_bus)

kit.write(layout)
