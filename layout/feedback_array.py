# Feedback resistor array

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

# Units left to right: D dummy, A and B the units of R2a and R2b, a and b the shorter R1a and R1b.
# R2a is 16 units and R2b 15, and both have their centroid on the middle B. R1a and R1b sit on
# either side of it.
ORDER = "D" + "ABABABABABABABA" + "aBb" + "ABABABABABABABA" + "D"

WIDTH = 0.6
UNIT_LENGTH = 119.77
INPUT_LENGTH = 117.42
PITCH = 1.5

# Strap rows above and below the units
# R2a's straps run near the units at the top and far at the bottom, and R2b's the other way
# round, so that both strings carry alike strap lengths.
PAD_TOP = UNIT_LENGTH + 0.43
PAD_BOTTOM = -0.43
STRAP_TOP = {"A": PAD_TOP + 1.2, "B": PAD_TOP + 2.4}
LINK_TOP = PAD_TOP + 3.6
END_TOP = PAD_TOP + 4.8
STRAP_BOTTOM = {"B": PAD_BOTTOM - 1.2, "A": PAD_BOTTOM - 2.4}
END_BOTTOM = PAD_BOTTOM - 3.6

# Substrate ring, inside edges
RING_TOP = END_TOP + 1.2
RING_BOTTOM = END_BOTTOM - 1.2
RING_SIDE = (len(ORDER) - 1) / 2 * PITCH + 1.5
RING_WIDTH = 1.0

STUB = 0.3
STRAP = 0.3

layout, top = kit.new("feedback_array")


def column_x(index):
    return (index - (len(ORDER) - 1) / 2) * PITCH


def unit_offset(index):
    return (UNIT_LENGTH - INPUT_LENGTH) / 2 if ORDER[index] in "ab" else 0.0


def pad_y(index, end):
    """Centre of a unit's Metal1 contact pad at its top or bottom end."""
    length = INPUT_LENGTH if ORDER[index] in "ab" else UNIT_LENGTH
    base = unit_offset(index)
    return base + length + 0.28 if end == "top" else base - 0.28


def stub(index, end, y, via=True):
    """Metal1 from a unit's end to row y, with a via up to Metal2 there."""
    x = column_x(index)
    beyond = 0.15 if end == "top" else -0.15
    kit.box(top, "Metal1", x - STUB / 2, pad_y(index, end), x + STUB / 2, y + beyond)
    if via:
        kit.via(top, x, y, "Metal1", "Metal2")


def strap(first, second, y):
    left, right = sorted((column_x(first), column_x(second)))
    kit.box(top, "Metal2", left - STRAP / 2, y - STRAP / 2, right + STRAP / 2, y + STRAP / 2)


def end_pin(index, end, net):
    """Bring one unit's end out to a port on the row beyond the straps."""
    y = END_TOP if end == "top" else END_BOTTOM
    stub(index, end, y)
    x = column_x(index)
    kit.pin(top, "Metal2", net, x - 0.3, y - 0.2, x + 0.3, y + 0.2)


def string(letter, columns, finish):
    """Join units in series with odd straps at the bottom and even ones at the top, from the first unit's top."""
    for number, (first, second) in enumerate(zip(columns, columns[1:]), start=1):
        end = "bottom" if number % 2 else "top"
        rows = STRAP_BOTTOM if end == "bottom" else STRAP_TOP
        stub(first, end, rows[letter])
        stub(second, end, rows[letter])
        strap(first, second, rows[letter])
    end_pin(columns[-1], "top" if len(columns) % 2 == 0 else "bottom", finish)
    stub(columns[0], "top", LINK_TOP)
    return columns[0]


def link(unit, input_unit, net):
    """Join the input resistor's top to its string's first unit and label the link as the port."""
    stub(input_unit, "top", LINK_TOP)
    left, right = sorted((column_x(unit), column_x(input_unit)))
    kit.pin(top, "Metal2", net, left - STRAP / 2, LINK_TOP - STRAP / 2, right + STRAP / 2, LINK_TOP + STRAP / 2)


# place the units
for index, kind in enumerate(ORDER):
    length = INPUT_LENGTH if kind in "ab" else UNIT_LENGTH
    kit.device(top, "rppd", column_x(index) - WIDTH / 2, unit_offset(index), w=f"{WIDTH}u", l=f"{length}u", b=0)

# wire R2a from VN left to right, and R2b from VP right to left
# R2b runs the other way so that its VP link and R2a's VN link share one row without crossing.
feedback = [index for index, kind in enumerate(ORDER) if kind == "A"]
reference = [index for index, kind in enumerate(ORDER) if kind == "B"][::-1]
print(f"feedback_array: R2a {len(feedback)} units, R2b {len(reference)} units")
first_feedback = string("A", feedback, "OUT")
first_reference = string("B", reference, "REF")

# join R1a and R1b to their strings and the bridge
link(first_feedback, ORDER.index("a"), "VN")
link(first_reference, ORDER.index("b"), "VP")
end_pin(ORDER.index("a"), "bottom", "BRN")
end_pin(ORDER.index("b"), "bottom", "BRP")

# tie the substrate around the array
span = RING_SIDE + RING_WIDTH
height = RING_TOP + RING_WIDTH - (RING_BOTTOM - RING_WIDTH)
for x in (-span, RING_SIDE):
    kit.device(top, "ptap1", x, RING_BOTTOM - RING_WIDTH, w=f"{RING_WIDTH}u", l=f"{height:.2f}u")
for y in (RING_BOTTOM - RING_WIDTH, RING_TOP):
    kit.device(top, "ptap1", -RING_SIDE + 0.5, y, w=f"{2 * RING_SIDE - 1.0:.2f}u", l=f"{RING_WIDTH}u")
kit.box(top, "Metal1", -span, RING_TOP, span, RING_TOP + RING_WIDTH)
kit.box(top, "Metal1", -span, RING_BOTTOM - RING_WIDTH, span, RING_BOTTOM)
kit.box(top, "Metal1", -span, RING_BOTTOM, -RING_SIDE, RING_TOP)
kit.pin(top, "Metal1", "VSS", RING_SIDE, RING_BOTTOM, span, RING_TOP)

# tie both ends of the dummies to the ring
for index, kind in enumerate(ORDER):
    if kind == "D":
        stub(index, "top", RING_TOP + 0.5, via=False)
        stub(index, "bottom", RING_BOTTOM - 0.5, via=False)

kit.write(layout)
