# Bias mirror bank

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

PITCH = 3.38
LENGTH = 3.0
HEIGHT = 20.0
FINGER = PITCH + 0.30
GAP = 0.21

# Power-down pull-down, right of the row
# Its thick oxide abuts the dummy's and merges with it, because a gap under 0.86 um breaks TGO.e.
PD_X = 2 * FINGER + GAP + 2 * 0.27
PD_WIDTH = 2.0
PD_LENGTH = 0.45

# Substrate ring, inside edges
RING_LEFT = -FINGER - GAP - 2.11
RING_RIGHT = PD_X + 2.5
RING_BOTTOM = -3.0
RING_TOP = HEIGHT + 2.0
RING_WIDTH = 1.0

layout, top = kit.new("bias_mirrors")


def strips(x):
    return x + 0.15, x + PITCH + 0.15


def gate_head(x, edge, side):
    """GatPoly beyond the Activ edge, contacted twice; returns the span in y that its Metal1 must cover."""
    left, right = x + 0.34, x + 0.34 + LENGTH
    kit.box(top, "GatPoly", left, edge + side * 0.1, right, edge + side * 1.0)
    for contact in (left + 0.8, right - 0.8):
        centre = edge + side * 0.6
        kit.box(top, "Cont", contact - 0.08, centre - 0.08, contact + 0.08, centre + 0.08)
    return sorted((edge + side * 0.35, edge + side * 0.8))


# place the diode between two dummy fingers
unit_x = 0.0
dummy_xs = (unit_x - GAP - FINGER, unit_x + FINGER + GAP)
kit.device(top, "nmosHV", unit_x, 0, w=f"{HEIGHT:g}u", l=f"{LENGTH:g}u", ng=1)
for x in dummy_xs:
    kit.device(top, "nmosHV", x, 0, w=f"{HEIGHT:g}u", l=f"{LENGTH:g}u", ng=1)

# tie the dummies and the diode's source to VSS above the row
for x in dummy_xs:
    low, high = gate_head(x, HEIGHT, +1)
    kit.box(top, "Metal1", x + 0.34, low, x + 0.34 + LENGTH, high)
    for strip in strips(x):
        kit.box(top, "Metal1", strip - 0.08, HEIGHT, strip + 0.08, HEIGHT + 0.4)
source, drain = strips(unit_x)
kit.box(top, "Metal1", source - 0.08, HEIGHT, source + 0.08, HEIGHT + 0.4)
kit.box(top, "Metal1", RING_LEFT, low, strips(dummy_xs[1])[1] + 0.08, high)

# join the diode's gate and drain below the row and run NBIAS to the pull-down
low, high = gate_head(unit_x, 0, -1)
kit.box(top, "Metal1", drain - 0.08, low, drain + 0.08, 0)

# place the power-down pull-down with its drain on NBIAS
kit.device(top, "nmosHV", PD_X, 1.0, w=f"{PD_WIDTH:g}u", l=f"{PD_LENGTH:g}u", ng=1)
pd_drain, pd_source = PD_X + 0.15, PD_X + 0.98
kit.box(top, "Metal1", unit_x + 0.34, low, pd_drain + 0.08, high)
kit.box(top, "Metal1", pd_drain - 0.08, low, pd_drain + 0.08, 1.0)

# tie its source to the ring
kit.box(top, "Metal1", pd_source - 0.08, 1.5, RING_RIGHT, 2.0)

# contact its gate above the Activ
pdh_x, gate_y = kit.gate_contact(top, PD_X, 1.0 + PD_WIDTH, PD_LENGTH)

# ring the block with substrate ties
span = RING_TOP + RING_WIDTH - (RING_BOTTOM - RING_WIDTH)
inner = RING_RIGHT - RING_LEFT - 1.0
for x in (RING_LEFT - RING_WIDTH, RING_RIGHT):
    kit.device(top, "ptap1", x, RING_BOTTOM - RING_WIDTH, w=f"{RING_WIDTH:g}u", l=f"{span:.2f}u")
for y in (RING_BOTTOM - RING_WIDTH, RING_TOP):
    kit.device(top, "ptap1", RING_LEFT + 0.5, y, w=f"{inner:.2f}u", l=f"{RING_WIDTH:g}u")
kit.box(top, "Metal1", RING_LEFT - RING_WIDTH, RING_TOP, RING_RIGHT + RING_WIDTH, RING_TOP + RING_WIDTH)
kit.box(top, "Metal1", RING_LEFT - RING_WIDTH, RING_BOTTOM - RING_WIDTH, RING_RIGHT + RING_WIDTH, RING_BOTTOM)
kit.box(top, "Metal1", RING_LEFT - RING_WIDTH, RING_BOTTOM, RING_LEFT, RING_TOP)
kit.box(top, "Metal1", RING_RIGHT, RING_BOTTOM, RING_RIGHT + RING_WIDTH, RING_TOP)

# bring the ports out under the ring
pin_low = RING_BOTTOM - RING_WIDTH - 2.0
nbias_x = (drain + dummy_xs[1]) / 2 + 1.5
kit.via(top, nbias_x, (low + high) / 2, "Metal1", "Metal2")
kit.box(top, "Metal2", nbias_x - 0.25, pin_low, nbias_x + 0.25, (low + high) / 2)
kit.pin(top, "Metal2", "NBIAS", nbias_x - 0.25, pin_low, nbias_x + 0.25, pin_low + 1.0)
kit.pin(top, "Metal1", "VSS", RING_LEFT - RING_WIDTH, 8.0, RING_LEFT, 10.0)

# run PDH from the pull-down's gate out under the ring
kit.via(top, pdh_x, gate_y, "Metal1", "Metal2")
kit.box(top, "Metal2", pdh_x - 0.25, pin_low, pdh_x + 0.25, gate_y)
kit.pin(top, "Metal2", "PDH", pdh_x - 0.25, pin_low, pdh_x + 0.25, pin_low + 1.0)

# VDD reaches no device in this block, and only its pin is drawn.
vdd_x = dummy_xs[0] + FINGER / 2
kit.pin(top, "Metal2", "VDD", vdd_x - 0.25, pin_low, vdd_x + 0.25, pin_low + 1.0)

kit.write(layout)
