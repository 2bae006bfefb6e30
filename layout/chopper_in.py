# Input chopper layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

LENGTH = 0.45
PITCH = LENGTH + 0.38
N_HEIGHT = 3.0
P_HEIGHT = 6.0
FINGERS = 4

# VN and VP, and G1 and G2 above them, are 26.2 um apart about the centre line
WIDTH = 34.2
CENTRE = WIDTH / 2
ARMS = {"left": CENTRE - 13.1, "right": CENTRE + 13.1}

# rows, tracks and ties from the bottom edge up
TIE_Y = 0.6
PHASE_N = {"P2": 2.4, "P1": 3.4}
N_Y = 4.6
LOCAL_Y = 8.6
G2_Y = 9.4
G1_Y = 10.2
SHIELD_Y = 11.0
P_Y = 11.6
PHASE_P = {"P1B": 19.0, "P2B": 20.0}
NTAP_Y = 21.0
VDD_Y = 21.5
HEIGHT = 23.2
PIN = 0.6
TRACK = 0.3
COLUMN = 0.4

# strips and gates of each arm
# The right arm is the left one mirrored with VP for VN, G2 for G1 and the phases' fingers
# swapped, so every switch has two fingers about its own output strip and extracts the same.
LEFT_STRIPS = ["VN", "G1", "VN", "G2", "VN"]
RIGHT_STRIPS = ["VP", "G1", "VP", "G2", "VP"]
LEFT_N = ["P1", "P1", "P2", "P2"]
RIGHT_N = ["P2", "P2", "P1", "P1"]
LEFT_P = ["P1B", "P1B", "P2B", "P2B"]
RIGHT_P = ["P2B", "P2B", "P1B", "P1B"]
TRACK_Y = {"G1": G1_Y, "G2": G2_Y}


def row_x(centre):
    return centre - 0.15 - 2 * PITCH


def strip_x(centre, index):
    return row_x(centre) + 0.15 + index * PITCH


def gate_pads(centre, gates, edge, side, phases):
    """Contact every gate beyond the row edge, join each phase's pair and take it to its track."""
    left = row_x(centre) + 0.34
    pad = edge + side * 0.6
    for index in range(FINGERS):
        x = left + index * PITCH
        kit.box(top, "GatPoly", x, edge + side * 0.1, x + LENGTH, edge + side * 1.0)
        kit.box(top, "Cont", x + LENGTH / 2 - 0.08, pad - 0.08, x + LENGTH / 2 + 0.08, pad + 0.08)
    for first in (0, 2):
        net = gates[first]
        x1, x2 = left + first * PITCH, left + (first + 1) * PITCH + LENGTH
        kit.box(top, "Metal1", x1, pad - 0.25, x2, pad + 0.25)
        middle = (x1 + x2) / 2
        track = phases[net]
        kit.box(top, "Metal1", middle - 0.105, min(pad, track), middle + 0.105, max(pad, track))
        kit.via(top, middle, track, "Metal1", "Metal2")


def arm(centre, strips, n_gates, p_gates):
    """One input's four switches: an NMOS row and a PMOS row, its local track and gate wiring."""
    kit.device(top, "nmosHV", row_x(centre), N_Y, w=f"{FINGERS * N_HEIGHT:g}u", l=f"{LENGTH:g}u", ng=FINGERS)
    kit.device(top, "pmosHV", row_x(centre), P_Y, w=f"{FINGERS * P_HEIGHT:g}u", l=f"{LENGTH:g}u", ng=FINGERS)
    gate_pads(centre, n_gates, N_Y, -1, PHASE_N)
    gate_pads(centre, p_gates, P_Y + P_HEIGHT, 1, PHASE_P)

    # join each NMOS strip to the PMOS strip above it, and drop a via onto its track
    for index, net in enumerate(strips):
        x = strip_x(centre, index)
        kit.box(top, "Metal1", x - 0.08, N_Y + N_HEIGHT, x + 0.08, P_Y)
        kit.via(top, x, TRACK_Y.get(net, LOCAL_Y), "Metal1", "Metal2")
    kit.box(top, "Metal2", strip_x(centre, 0) - 0.15, LOCAL_Y - TRACK / 2, strip_x(centre, 4) + 0.15, LOCAL_Y + TRACK / 2)


layout, top = kit.new("chopper_in")

# draw both arms
arm(ARMS["left"], LEFT_STRIPS, LEFT_N, LEFT_P)
arm(ARMS["right"], RIGHT_STRIPS, RIGHT_N, RIGHT_P)

# cross G1 and G2 between the arms, each from its strip in one arm to its strip in the other
for net, y in TRACK_Y.items():
    offset = -PITCH if net == "G1" else PITCH
    kit.box(top, "Metal2", ARMS["left"] + offset - 0.15, y - TRACK / 2, ARMS["right"] + offset + 0.15, y + TRACK / 2)

# shield the crossing from the phases below it and the well above it, both on VSS
# Without them the extraction gave G2 twice G1's coupling to P1, because the lower track alone
# sees the phase tracks across the empty middle of the cell.
for y in (LOCAL_Y, SHIELD_Y):
    kit.box(top, "Metal2", ARMS["left"] + 2.3, y - TRACK / 2, ARMS["right"] - 2.3, y + TRACK / 2)
    kit.via(top, CENTRE, y, "Metal2", "Metal3")

# run the phases and VDD across the whole width, pinned at the left edge
for net, y in {**PHASE_N, **PHASE_P, "VDD": VDD_Y}.items():
    kit.box(top, "Metal2", 0.0, y - TRACK / 2, WIDTH, y + TRACK / 2)
    kit.pin(top, "Metal2", net, 0.0, y - TRACK / 2, 1.0, y + TRACK / 2)

# bring VN and VP up from the bottom edge to their local tracks
for net, x in (("VN", ARMS["left"]), ("VP", ARMS["right"])):
    kit.box(top, "Metal3", x - COLUMN / 2, 0.0, x + COLUMN / 2, LOCAL_Y)
    kit.via(top, x, LOCAL_Y, "Metal2", "Metal3")
    kit.via(top, x, PIN / 2, "Metal2", "Metal3")
    kit.pin(top, "Metal2", net, x - PIN / 2, 0.0, x + PIN / 2, PIN)

# bring G1 and G2 down from the top edge to their tracks, each above its input
for net, x in (("G1", ARMS["left"]), ("G2", ARMS["right"])):
    kit.box(top, "Metal3", x - COLUMN / 2, TRACK_Y[net], x + COLUMN / 2, HEIGHT)
    kit.via(top, x, TRACK_Y[net], "Metal2", "Metal3")
    kit.via(top, x, HEIGHT - PIN / 2, "Metal2", "Metal3")
    kit.pin(top, "Metal2", net, x - PIN / 2, HEIGHT - PIN, x + PIN / 2, HEIGHT)

# tie the substrate along the bottom and the well along the top
kit.device(top, "ptap1", 0.5, TIE_Y, w=f"{WIDTH - 1.0:g}u", l="1u")
kit.box(top, "Metal1", 0.6, TIE_Y + 0.15, WIDTH - 0.6, TIE_Y + 0.85)
well_left = ARMS["left"] - 2 * PITCH - 1.2
well_right = ARMS["right"] + 2 * PITCH + 1.2
kit.device(top, "ntap1", well_left + 0.4, NTAP_Y, w=f"{well_right - well_left - 0.8:g}u", l="1u")
kit.box(top, "Metal1", well_left + 0.5, NTAP_Y + 0.15, well_right - 0.5, NTAP_Y + 0.85)
kit.box(top, "NWell", well_left, P_Y - 0.62, well_right, NTAP_Y + 1.3)
for x in (ARMS["left"], CENTRE, ARMS["right"]):
    kit.via(top, x - 1.0, VDD_Y, "Metal1", "Metal2", 2, 1)
    kit.via(top, x + 1.0, VDD_Y, "Metal1", "Metal2", 2, 1)

# take VSS up the centre line to both edges
kit.box(top, "Metal3", CENTRE - COLUMN / 2, 0.0, CENTRE + COLUMN / 2, HEIGHT)
for edge in (0.0, HEIGHT - PIN):
    kit.via(top, CENTRE, edge + PIN / 2, "Metal2", "Metal3")
    kit.pin(top, "Metal2", "VSS", CENTRE - PIN / 2, edge, CENTRE + PIN / 2, edge + PIN)
kit.box(top, "Metal2", CENTRE - PIN / 2, PIN, CENTRE + PIN / 2, TIE_Y + 0.5)
kit.via(top, CENTRE, TIE_Y + 0.5, "Metal1", "Metal2", 2, 1)

kit.write(layout)
