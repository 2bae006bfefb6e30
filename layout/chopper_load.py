# Load chopper layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

LENGTH = 0.45
PITCH = LENGTH + 0.38
HEIGHT = 10.0
ROW_X = 2.0
ROW_Y = 3.0

# one row about OUT1, mirror-symmetric with A and B swapped and P1B and P2B swapped
# A and B are both inner strips, so each is shared by one switch of each phase and
# extracts with the same area.
STRIPS = ["MG", "A", "OUT1", "B", "MG"]
GATES = ["P1B", "P2B", "P1B", "P2B"]
ROW_RIGHT = ROW_X + len(GATES) * PITCH + 0.30

# Metal3 tracks over the row, out to the right edge
TRACK_WIDTH = 0.8
TRACKS = {"A": 4.5, "MG": 6.5, "B": 8.5, "OUT1": 11.7}
RIGHT = ROW_RIGHT + 2.0
TRACK_LEFT = ROW_X - 0.5

# ties and the well
TIE_Y = 0.0
WELL_BOTTOM = 1.9
NTAP_Y = ROW_Y + HEIGHT + 1.8
WELL_TOP = NTAP_Y + 1.5


def strip_x(index):
    return ROW_X + 0.15 + index * PITCH


def gate_contact(index, side):
    """Contact one gate beyond the Activ, above (+1) or below (-1); returns its Metal1 span in y."""
    left = ROW_X + 0.34 + index * PITCH
    edge = ROW_Y + HEIGHT if side > 0 else ROW_Y
    centre = edge + side * 0.6
    middle = left + LENGTH / 2
    kit.box(top, "GatPoly", left, edge + side * 0.1, left + LENGTH, edge + side * 1.0)
    kit.box(top, "Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    return centre - 0.25, centre + 0.25


layout, top = kit.new("chopper_load")

# place the four switches as one row
kit.device(top, "pmosHV", ROW_X, ROW_Y, w=f"{len(GATES) * HEIGHT:g}u", l=f"{LENGTH:g}u", ng=len(GATES))

# join each phase's gates, P1B above the row and P2B below
for net, side in (("P1B", 1), ("P2B", -1)):
    fingers = [index for index, gate in enumerate(GATES) if gate == net]
    for index in fingers:
        low, high = gate_contact(index, side)
    first = ROW_X + 0.34 + fingers[0] * PITCH
    last = ROW_X + 0.34 + fingers[-1] * PITCH + LENGTH
    kit.box(top, "Metal1", first, low, last, high)
    middle = (low + high) / 2
    kit.via(top, last - 0.2, middle, "Metal1", "Metal2")
    kit.box(top, "Metal2", 0.0, middle - 0.15, last, middle + 0.15)
    kit.pin(top, "Metal2", net, 0.0, middle - 0.15, 1.0, middle + 0.15)

# run A, MG, B and OUT1 over the row on Metal3 and drop a via stack on each of their strips
for net, y in TRACKS.items():
    kit.box(top, "Metal3", TRACK_LEFT, y - TRACK_WIDTH / 2, RIGHT, y + TRACK_WIDTH / 2)
    for index, strip in enumerate(STRIPS):
        if strip == net:
            kit.via(top, strip_x(index), y, "Metal1", "Metal3")
    kit.pin(top, "Metal3", net, RIGHT - 1.0, y - TRACK_WIDTH / 2, RIGHT, y + TRACK_WIDTH / 2)

# tie the well above the row
kit.device(top, "ntap1", ROW_X - 0.5, NTAP_Y - 0.5, w=f"{ROW_RIGHT - ROW_X + 1.0:g}u", l="1u")
kit.box(top, "Metal1", 0.0, NTAP_Y - 0.35, ROW_RIGHT + 0.4, NTAP_Y + 0.35)
kit.box(top, "NWell", ROW_X - 1.0, WELL_BOTTOM, ROW_RIGHT + 1.0, WELL_TOP)
kit.pin(top, "Metal1", "VDD", 0.0, NTAP_Y - 0.35, 1.0, NTAP_Y + 0.35)

# tie the substrate below the well
kit.device(top, "ptap1", 0.03, TIE_Y + 0.03, w=f"{RIGHT - 0.06:g}u", l="1u")
kit.box(top, "Metal1", 0.0, TIE_Y + 0.18, RIGHT, TIE_Y + 0.88)
kit.pin(top, "Metal1", "VSS", 0.0, TIE_Y + 0.18, 1.0, TIE_Y + 0.88)

kit.write(layout)
