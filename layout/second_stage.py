# Second stage layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

layout, top = kit.new("second_stage")

FINGERS = 18
TIE = 1.0


def strip_x(pitch, k):
    return 0.15 + pitch * k


def gate_span(pitch, length, j):
    left = 0.34 + pitch * j
    return left, left + length


def poly_contact(x, y, columns):
    kit.via(top, x, y, "GatPoly", "Metal1", columns, 1)


def row(name, x0, y0, flip, width, length, tie_net):
    """Sixteen fingers between two dummies, with the gate bar above the Activ and the drain bus below.

    Local y runs from the Activ's lower edge, and flip = -1 mirrors the row about y0.
    """
    pitch = length + 0.38
    active = FINGERS * pitch + 0.3

    def y(local):
        return y0 + flip * local

    def box(layer, x1, y1, x2, y2):
        kit.box(top, layer, x1, y(y1), x2, y(y2))

    kit.device(top, name, x0, y0, mirror=flip < 0,
               w=f"{width * FINGERS:g}u", l=f"{length:g}u", ng=FINGERS)
    contacts = int((length - 0.14 + 0.18) / 0.34)

    # join the gates of the 16 fingers
    first, _ = gate_span(pitch, length, 1)
    _, last = gate_span(pitch, length, FINGERS - 2)
    box("GatPoly", x0 + first, width + 0.18, x0 + last, width + 0.83)
    box("Metal1", x0 + first, width + 0.36, x0 + last, width + 0.76)
    gates = []
    for j in range(1, FINGERS - 1):
        left, right = gate_span(pitch, length, j)
        centre = x0 + (left + right) / 2
        poly_contact(centre, y(width + 0.56), contacts)
        gates.append(centre)

    # tie each dummy gate to the tie strip past the gate bar
    for j in (0, FINGERS - 1):
        left, right = gate_span(pitch, length, j)
        centre = x0 + (left + right) / 2
        box("GatPoly", x0 + left, width + 0.18, x0 + right, width + 0.83)
        poly_contact(centre, y(width + 0.56), contacts)
        box("Metal1", centre - 0.4, width + 0.45, centre + 0.4, width + 1.7)

    # run the drains down to the drain bus
    for k in range(2, FINGERS - 1, 2):
        sx = x0 + strip_x(pitch, k)
        box("Metal1", sx - 0.08, -0.5, sx + 0.08, 0)
    box("Metal1", x0 - 1.0, -1.5, x0 + active + 1.0, -0.4)

    # strap the sources, dummies included, to the ring
    middle = width / 2
    box("Metal2", x0 - 2.1 - 0.3, middle - 2, x0 + active + 2.1 + 0.3, middle + 2)
    for k in range(FINGERS + 1):
        if k % 2 or k in (0, FINGERS):
            kit.via(top, x0 + strip_x(pitch, k), y(middle), "Metal1", "Metal2", 1, 8)
    for cx in (x0 - 2.1, x0 + active + 2.1):
        kit.via(top, cx, y(middle), "Metal1", "Metal2", 2, 8)

    # close the ring with a tie column at each end
    tie = "ntap1" if tie_net == "VDD" else "ptap1"
    for cx in (x0 - 2.6, x0 + active + 1.6):
        bottom = min(y(-1.4), y(width + 1.0))
        kit.device(top, tie, cx, bottom, w=f"{TIE:g}u", l=f"{width + 2.4:g}u")
        box("Metal1", cx + 0.08, -2.3, cx + 0.92, width + 1.9)

    return {
        "active": active,
        "gates": gates,
        "bar": (y(width + 0.56), y(width + 0.36), y(width + 0.76)),
        "drain_bus": (y(-0.95), y(-1.5), y(-0.4)),
        "drain_tie": y(-2.3),
        "gate_tie": y(width + 1.9),
    }


def tie_strip(x1, x2, y_centre, net):
    """A 1 um tie across the block, its Activ centred on y_centre."""
    tie = "ntap1" if net == "VDD" else "ptap1"
    kit.device(top, tie, x1, y_centre - TIE / 2, w=f"{x2 - x1:g}u", l=f"{TIE:g}u")


# place the sink M7 with its gate bar below
# Sixteen fingers of 16.25 um carry 13 bias units of 20 um.
M7_WIDTH, M7_LENGTH = 16.25, 3.0
m7 = row("nmosHV", 0, M7_WIDTH, -1, M7_WIDTH, M7_LENGTH, "VSS")
m7_right = m7["active"] + 2.6
tie_strip(-2.6, m7_right, m7["drain_tie"], "VSS")
tie_strip(-2.6, m7_right, m7["gate_tie"], "VSS")

# place the driver M6 in two rows that face across the middle tie
# Row A clears the sink's top tie by more than the 1.3 um of NWell spacing.
M6_WIDTH, M6_LENGTH = 25.0, 2.0
ROW_A = 27.2
ROW_B = ROW_A + 2 * M6_WIDTH + 3.8
row_a = row("pmosHV", 0, ROW_A, 1, M6_WIDTH, M6_LENGTH, "VDD")
row_b = row("pmosHV", 0, ROW_B, -1, M6_WIDTH, M6_LENGTH, "VDD")
m6_right = row_a["active"] + 2.6
tie_strip(-2.6, m6_right, row_a["drain_tie"], "VDD")
tie_strip(-2.6, m6_right, row_a["gate_tie"], "VDD")
tie_strip(-2.6, m6_right, row_b["drain_tie"], "VDD")
kit.box(top, "NWell", -3.0, row_a["drain_tie"] - 0.8, row_a["active"] + 3.0, row_b["drain_tie"] + 0.8)

# join the two gate bars of M6 over the middle tie
bar_a, bar_b = row_a["bar"], row_b["bar"]
kit.box(top, "Metal2", row_a["gates"][0] - 0.7, min(bar_a), m6_right + 3.0, max(bar_b))
for x in row_a["gates"]:
    kit.via(top, x, bar_a[0], "Metal1", "Metal2", 3, 1)
    kit.via(top, x, bar_b[0], "Metal1", "Metal2", 3, 1)

# bend the nulling resistor beside M6, contacts up
# Five bends with 1 um spaces keep the PCell on its plain contact layout. Each stripe is
# 24.03 um, so the model's effective length, 6 l + 5 (2 w / kappa + ps), is the schematic's 160 um.
RZ_X, RZ_Y = 48.0, 53.6
kit.device(top, "rppd", RZ_X, RZ_Y, mirror=True, w="2u", l="24.03u", b="5", ps="1u")
rz_pad = RZ_Y + 0.28
rz_out1 = RZ_X + 1.0
rz_zero = RZ_X + 16.0
kit.box(top, "Metal2", m6_right, rz_pad - 0.8, rz_out1 + 0.8, rz_pad + 0.8)
kit.via(top, rz_out1, rz_pad, "Metal1", "Metal2", 3, 1)

# place the Miller capacitor with its top plate on ZERO
# ZERO drops to Metal5 on an island clear of the bottom plate and climbs to TopMetal1 there.
CC_X, CC_Y = 69.0, 14.0
kit.device(top, "cmim", CC_X, CC_Y, w="51.6u", l="51.6u")
island = CC_X - 2.2
kit.via(top, rz_zero, rz_pad, "Metal1", "Metal5", 3, 1)
kit.box(top, "Metal5", rz_zero - 0.6, rz_pad - 0.5, island + 0.2, rz_pad + 0.5)
kit.via(top, island, rz_pad, "Metal5", "TopMetal1", 2, 2)
kit.box(top, "TopMetal1", island - 1.05, rz_pad - 1.05, CC_X + 1.0, rz_pad + 1.05)

# join the bottom plate to the drain bus of M7
out_y = m7["drain_bus"][0]
tab = CC_X - 2.0
kit.box(top, "Metal5", tab - 1.0, out_y - 1.0, CC_X, out_y + 1.0)
kit.via(top, tab, out_y, "Metal2", "Metal5", 3, 3)
kit.box(top, "Metal2", m7["active"] - 0.2, out_y - 0.6, tab + 0.6, out_y + 0.6)
kit.via(top, m7["active"] + 0.4, out_y, "Metal1", "Metal2", 2, 2)

# run the output trunk on Metal3 down the left side
TRUNK = (-6.0, -4.0)
buses = [m7["drain_bus"], row_a["drain_bus"], row_b["drain_bus"]]
for centre, _, _ in buses:
    kit.via(top, -0.6, centre, "Metal1", "Metal2", 2, 2)
    kit.box(top, "Metal2", TRUNK[0], centre - 0.55, -0.2, centre + 0.55)
    kit.via(top, -5.0, centre, "Metal2", "Metal3", 3, 2)
low = min(min(bus) for bus in buses)
high = max(max(bus) for bus in buses)

# bring the bias gate out to the left edge
nbias = m7["bar"]
kit.via(top, m7["gates"][0], nbias[0], "Metal1", "Metal2", 3, 1)
kit.box(top, "Metal2", -8.0, nbias[0] - 0.4, m7["gates"][0] + 0.6, nbias[0] + 0.4)

# place the power-down pull-up on OUT1 above the resistor, in its own well
# Its left strip is the drain, dropped onto the joint of M6's gate bars, which is OUT1.
PU_X, PU_Y = 48.0, 57.0
PU_WIDTH, PU_LENGTH = 2.0, 0.45
kit.device(top, "pmosHV", PU_X, PU_Y, w=f"{PU_WIDTH:g}u", l=f"{PU_LENGTH:g}u", ng=1)
pu_drain, pu_source = PU_X + 0.15, PU_X + 0.98
kit.box(top, "Metal1", pu_drain - 0.08, max(bar_b) - 0.45, pu_drain + 0.08, PU_Y)
kit.via(top, pu_drain, max(bar_b) - 0.2, "Metal1", "Metal2")

# tie its source and well to VDD through a tap beside it
TAP_X = PU_X + 2.2
kit.device(top, "ntap1", TAP_X, PU_Y, w="1u", l=f"{PU_WIDTH:g}u")
kit.box(top, "NWell", PU_X - 0.62, PU_Y - 0.62, TAP_X + 1.24, PU_Y + PU_WIDTH + 0.62)
kit.box(top, "Metal1", pu_source - 0.08, PU_Y - 0.6, pu_source + 0.08, PU_Y + 0.5)
kit.box(top, "Metal1", pu_source - 0.08, PU_Y - 0.6, TAP_X + 0.92, PU_Y - 0.2)

# run VDD up to the tie of row B
vdd_tie = row_b["drain_tie"]
kit.box(top, "Metal1", TAP_X + 0.08, PU_Y - 0.6, TAP_X + 0.92, vdd_tie + 0.4)
kit.box(top, "Metal1", m6_right - 1.0, vdd_tie - 0.4, TAP_X + 0.92, vdd_tie + 0.4)

# contact its gate above the Activ and run PDL up past the block's top
pdl_x, gate_y = kit.gate_contact(top, PU_X, PU_Y + PU_WIDTH, PU_LENGTH)
kit.via(top, pdl_x, gate_y, "Metal1", "Metal2")
pdl_top = vdd_tie + 3.0
kit.box(top, "Metal2", pdl_x - 0.25, gate_y, pdl_x + 0.25, pdl_top)

# label the ports
kit.pin(top, "Metal2", "PDL", pdl_x - 0.25, pdl_top - 1.0, pdl_x + 0.25, pdl_top)
kit.pin(top, "Metal2", "OUT1", m6_right + 0.5, rz_pad - 0.8, m6_right + 2.5, rz_pad + 0.8)
kit.pin(top, "Metal3", "OUT", TRUNK[0], low, TRUNK[1], high)
kit.pin(top, "Metal2", "NBIAS", -8.0, nbias[0] - 0.4, -6.5, nbias[0] + 0.4)
vdd_y = row_b["drain_tie"]
kit.pin(top, "Metal1", "VDD", 0, vdd_y - 0.35, 10, vdd_y + 0.35)
vss_y = m7["gate_tie"]
kit.pin(top, "Metal1", "VSS", 0, vss_y - 0.35, 10, vss_y + 0.35)

kit.write(layout)
