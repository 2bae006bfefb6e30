# Bridge input short

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

LENGTH = 0.45
PITCH = LENGTH + 0.38
HEIGHT = 10.0
N_FINGERS = 24
P_FINGERS = 8
TIE = 1.0


def width(fingers):
    return fingers * PITCH + 0.30


def strips(x, fingers):
    return [x + 0.15 + index * PITCH for index in range(fingers + 1)]


def gate_bar(top, x, fingers):
    """Join every gate of a row with a GatPoly bar below its Activ and contact it to Metal1.

    Returns the height of the bar's centre line.
    """
    centre = -0.6
    first, last = x + 0.34, x + 0.34 + (fingers - 1) * PITCH + LENGTH
    kit.box(top, "GatPoly", first, -1.0, last, -0.1)
    kit.box(top, "Metal1", first, -0.8, last, -0.35)
    for index in range(fingers):
        middle = x + 0.34 + index * PITCH + LENGTH / 2
        kit.box(top, "Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    return centre


layout, top = kit.new("input_short")

# place the NMOS and the PMOS side by side
n_x = 0.0
n_w = width(N_FINGERS)
p_x = n_w + 4.0
p_w = width(P_FINGERS)
kit.device(top, "nmosHV", n_x, 0.0, w=f"{N_FINGERS * HEIGHT:g}u", l=f"{LENGTH:g}u", ng=N_FINGERS)
kit.device(top, "pmosHV", p_x, 0.0, w=f"{P_FINGERS * HEIGHT:g}u", l=f"{LENGTH:g}u", ng=P_FINGERS)

# run BRP and BRN across both rows
# Each bus takes nearly half of the finger height, and every strip reaches it through ten vias.
# The extraction carries no resistance, so the metal was solved as a network of its drawn squares
# (Metal2 0.088 and Metal1 0.110 Ohm/sq, 9 Ohm a Via1 and 17 Ohm a contact, from the kit's
# sg13g2_typ.itf) with the fingers at their ss_hot resistance. It adds 0.74 Ohm between the BRP
# and BRN pins at 27 C: 0.26 in the Metal2 buses, 0.22 in the Metal1 strips and 0.26 in the cuts.
left_end = -4.5
right_end = p_x + p_w
brp_bus = (5.4, 9.8)
brn_bus = (0.2, 4.6)
kit.box(top, "Metal2", left_end, brp_bus[0], right_end, brp_bus[1])
kit.box(top, "Metal2", left_end, brn_bus[0], right_end, brn_bus[1])

# tap the strips, BRN on even strips and BRP on odd
for x, fingers in ((n_x, N_FINGERS), (p_x, P_FINGERS)):
    for index, strip in enumerate(strips(x, fingers)):
        low, high = brn_bus if index % 2 == 0 else brp_bus
        kit.via(top, strip, (low + high) / 2, "Metal1", "Metal2", 1, 10)

# join the gates, EN on the NMOS and ENB on the PMOS
en_y = gate_bar(top, n_x, N_FINGERS)
enb_y = gate_bar(top, p_x, P_FINGERS)
for index in range(0, N_FINGERS, 4):
    kit.via(top, n_x + 0.34 + index * PITCH + LENGTH / 2, en_y, "Metal1", "Metal2")
for index in range(0, P_FINGERS, 4):
    kit.via(top, p_x + 0.34 + index * PITCH + LENGTH / 2, enb_y, "Metal1", "Metal2")

# tie the substrate below the NMOS
tie_y = -2.6
kit.device(top, "ptap1", n_x - 1.0, tie_y, w=f"{n_w + 2.0:g}u", l=f"{TIE:g}u")
kit.box(top, "Metal1", n_x - 1.0, tie_y + 0.1, n_x + n_w + 1.0, tie_y + 0.9)

# put the PMOS in its well with a tie column on the far side
well_tie_x = p_x + p_w + 1.6
well_bottom, well_top = -1.6, HEIGHT + 0.6
kit.device(top, "ntap1", well_tie_x, well_bottom, w=f"{TIE:g}u", l=f"{well_top - well_bottom:g}u")
kit.box(top, "Metal1", well_tie_x + 0.1, well_bottom, well_tie_x + 0.9, well_top)
kit.box(top, "NWell", p_x - 1.2, well_bottom - 0.5, well_tie_x + TIE + 0.5, well_top + 0.5)

# label the ports
kit.pin(top, "Metal2", "BRP", left_end, brp_bus[0], left_end + 2.0, brp_bus[1])
kit.pin(top, "Metal2", "BRN", left_end, brn_bus[0], left_end + 2.0, brn_bus[1])
kit.box(top, "Metal2", left_end, en_y - 0.25, n_x + n_w - 0.3, en_y + 0.25)
kit.pin(top, "Metal2", "EN", left_end, en_y - 0.25, left_end + 1.5, en_y + 0.25)
enb_end = well_tie_x + TIE + 3.0
kit.box(top, "Metal2", p_x + 0.34, enb_y - 0.25, enb_end, enb_y + 0.25)
kit.pin(top, "Metal2", "ENB", enb_end - 1.5, enb_y - 0.25, enb_end, enb_y + 0.25)
kit.pin(top, "Metal1", "VSS", n_x, tie_y + 0.1, n_x + 4.0, tie_y + 0.9)
kit.pin(top, "Metal1", "VDD", well_tie_x + 0.1, well_top - 4.0, well_tie_x + 0.9, well_top)

kit.write(layout)
