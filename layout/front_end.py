# Front end macro

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

SOURCE = os.environ.get("LAYOUT_DIR", "build/layout")
# The amplifier, the shifters and everything above the array sit LIFT higher than the array's
# top, which leaves a band between the array and the pair for the input chopper.
LIFT = 25.0
WIDTH, HEIGHT = 292.0, 331.0 + LIFT

layout, top = kit.new("front_end")
parts, places = {}, {}


def fail(message):
    """Stop with an error. Under klayout -zz, sys.exit with a message returns status 0."""
    print(f"front_end: {message}", file=sys.stderr)
    sys.exit(1)


def place(cell, instance, x, y, rotation=0, mirror=False):
    """Read a block's GDS once into its own cell and place it with its origin at (x, y) um.

    mirror flips the block about its own x axis before the rotation, as KLayout does.
    """
    if cell not in parts:
        part = db.Layout()
        part.read(os.path.join(SOURCE, f"{cell}.gds"))
        if part.top_cell().name != cell:
            fail(f"{cell}.gds has the top cell {part.top_cell().name}")

        # prefix the PCell sub-cells, whose names repeat from block to block
        for child in part.each_cell():
            if child.cell_index() != part.top_cell().cell_index():
                child.name = f"{cell}_{child.name}".replace("$", "_")
        target = layout.create_cell(cell)
        target.copy_tree(part.top_cell())
        parts[cell] = (part, target)
    trans = db.DCplxTrans(1, rotation, mirror, x, y)
    top.insert(db.DCellInstArray(parts[cell][1].cell_index(), trans))
    places[instance] = (cell, trans)


def at(instance, x, y):
    """A point given in a block's own frame, in the macro's."""
    point = places[instance][1] * db.DPoint(x, y)
    return round(point.x, 4), round(point.y, 4)


def wire(metal, width, *points):
    """A path of Manhattan segments, each a rectangle running half the width past its ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            fail(f"{metal} segment ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        kit.box(top, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(point, bottom, upper, columns=1, rows=1):
    kit.via(top, point[0], point[1], bottom, upper, columns, rows)


# place the amplifier and the ladder around the resistor array
# The pair is turned so that its gate buses face the array's VP and VN straps, with the input
# chopper between them. The second stage's output trunk lies over the array's OUT pad and the
# ladder's REF pin is level with the array's. No control line comes near VP, VN, OUT1 or REF:
# the shifters' lines keep to the outer channels and the top edge, and the chopping phases come
# down the gap between the ladder and the pair.
place("feedback_array", "array", 130.0, 57.0)
place("trim_ladder", "ladder", 53.7, 177.17, rotation=180)
place("diff_pair", "pair", 141.4, 196.81 + LIFT, rotation=90)
place("second_stage", "stage", 158.4, 194.63 + LIFT)

# place the choppers and their clock
# The input chopper's VN and VP pins sit under the array's straps and its G1 and G2 pins under the
# pair's gate buses, so both legs are straight and of equal length. The load chopper's A, MG and B
# pins face the pair's risers, and the clock sits above it, clear of the ladder.
place("chopper_in", "chopin", 111.8, 185.5)
place("chopper_load", "chopload", 71.78, 259.4)
place("chop_clock", "clock", 36.5, 278.0)

# place the switch under the array
# BRP and BRN come up from the bottom edge through its buses into the array's pins, the two legs
# mirror images of each other, so they are equally long.
place("input_short", "short", 125.0, 43.24, rotation=270)

# place the latch and the bias block beside the array
# Both take their controls from the right channel, away from the amplifier's inner nets.
place("strongarm_latch", "latch", 230.0, 119.0, rotation=180, mirror=True)
place("bias_mirrors", "bias", 240.0, 174.0, mirror=True)

# stand the shifters in a row along the top edge, the logic side, on their own VDDL rail
# Shifters whose outputs run down the left channel are mirrored, so that no output pair crosses
# itself on its way to the ladder or the switch.
SHIFTERS = [
    ("up_trim", "TRIM", 2.0, True),
    ("up5", "D5", 20.5, True),
    ("up3", "D3", 39.0, True),
    ("up1", "D1", 57.5, True),
    ("up_half", "HALF", 76.0, True),
    ("up4", "D4", 94.5, False),
    ("up2", "D2", 113.0, False),
    ("up0", "D0", 131.5, False),
    ("up_pd", "PD", 150.0, True),
    ("up_strobe", "STROBE", 168.5, False),
    ("up_chop", "CHOPCLK", 214.0, False),
]
ROW = 309.2 + LIFT
for instance, net, left, mirrored in SHIFTERS:
    if mirrored:
        place("level_up", instance, left + 14.23, ROW, rotation=180, mirror=True)
    else:
        place("level_up", instance, left - 0.2, ROW)
place("level_down", "down", 187.4, ROW - 3.0)

# join VP and VN through the input chopper
wire("Metal2", 0.5, at("array", 12.0, 123.8), at("chopin", 30.2, 0.3))
wire("Metal2", 0.5, at("array", -14.2, 123.8), at("chopin", 4.0, 0.3))
wire("Metal2", 0.5, at("chopin", 30.2, 22.9), at("pair", -4.2, -0.6))
wire("Metal2", 0.5, at("chopin", 4.0, 22.9), at("pair", -4.2, 25.6))

# run REF across
wire("Metal2", 0.3, at("ladder", -23.3, 124.2), at("array", -22.5, -4.03))

# join the pair's drains and mirror gates to the load chopper
for load_y, pair_x in ((4.5, 42.09), (6.5, 44.09), (8.5, 46.09)):
    wire("Metal3", 0.8, at("chopload", 7.12, load_y), at("pair", pair_x, 60.5))

# join OUT1 from the load chopper to the second stage
# OUT1 crosses the pair on Metal3 and climbs to Metal4 before IREF's riser.
out1 = at("chopload", 7.12, 11.7), at("stage", 47.24, 53.87)
turn = (140.0, out1[0][1])
wire("Metal3", 0.5, out1[0], turn)
via(turn, "Metal3", "Metal4")
wire("Metal4", 0.5, turn, (out1[1][0], turn[1]), out1[1])
via(out1[1], "Metal2", "Metal4")

# take OUT into the trunk
out = at("array", 24.0, 125.0)
via(out, "Metal2", "Metal3")
wire("Metal3", 1.0, (153.9, 181.8), (153.9, 216.0 + LIFT))

# carry OUT to the latch and to the bottom edge
inp, inn = at("latch", 23.8, 5.0), at("latch", 25.3, 9.0)
wire("Metal3", 0.5, out, (inp[0], out[1]))
via((161.0, out[1]), "Metal3", "Metal4")
wire("Metal4", 0.5, (161.0, out[1]), (161.0, 0.25))
kit.pin(top, "Metal4", "OUT", 160.75, 0.0, 161.25, 1.0)
via((inp[0], out[1]), "Metal3", "Metal4")
wire("Metal4", 0.5, (inp[0], out[1]), inp)
via(inp, "Metal2", "Metal4")

# feed VMID up from the bottom edge
via(inn, "Metal2", "Metal4")
wire("Metal4", 0.5, inn, (inn[0], 0.25))
kit.pin(top, "Metal4", "VMID", inn[0] - 0.25, 0.0, inn[0] + 0.25, 1.0)

# run BRP and BRN through the switch
wire("Metal2", 0.6, at("array", -1.5, -4.03), (128.5, 47.0))
wire("Metal2", 0.6, at("array", 1.5, -4.03), (131.5, 47.0))
kit.box(top, "Metal2", 125.2, 0.0, 129.6, 12.5)
kit.box(top, "Metal2", 130.4, 0.0, 134.8, 12.5)
kit.pin(top, "Metal2", "BRN", 125.2, 0.0, 129.6, 1.0)
kit.pin(top, "Metal2", "BRP", 130.4, 0.0, 134.8, 1.0)

# bring VREFH and VREFL down
for net, column in (("VREFH", -21.05), ("VREFL", -22.05)):
    x, y = at("ladder", column, 153.17)
    via((x, y), "Metal3", "Metal4")
    wire("Metal4", 0.5, (x, y), (x, 0.25))
    kit.pin(top, "Metal4", net, x - 0.25, 0.0, x + 0.25, 1.0)

# tie IREF to the mirror gates
# It crosses G1, G2 and OUT at right angles between the input chopper and the pair, and carries
# no signal.
IREF_LEVEL = 212.9
iref = at("pair", -3.81, 57.2), at("stage", 5.1, -0.56), at("bias", 5.21, -5.6)
for point in iref:
    via(point, "Metal2", "Metal4")
wire("Metal4", 0.5, iref[0], (iref[0][0], IREF_LEVEL), (iref[2][0], IREF_LEVEL), iref[2])
wire("Metal4", 0.5, (iref[1][0], IREF_LEVEL), iref[1])

# bring IREF to the top edge
via((147.4, IREF_LEVEL), "Metal3", "Metal4")
wire("Metal3", 0.5, (147.4, IREF_LEVEL), (147.4, 300.0 + LIFT))
via((147.4, 300.0 + LIFT), "Metal3", "Metal4")
wire("Metal4", 0.5, (147.4, 300.0 + LIFT), (147.4, HEIGHT - 0.25))
kit.pin(top, "Metal4", "IREF", 147.15, HEIGHT - 1.0, 147.65, HEIGHT)

# join the row's rails
RAIL_VSS, RAIL_VDDL, RAIL_VDD = ROW - 5.7, ROW + 15.5, ROW + 17.5
wire("Metal3", 1.0, (0.5, RAIL_VSS), (WIDTH - 1.0, RAIL_VSS))
wire("Metal3", 1.0, (0.5, RAIL_VDDL), (229.0, RAIL_VDDL))
wire("Metal3", 1.0, (0.5, RAIL_VDD), (287.0, RAIL_VDD))
for instance, *_ in SHIFTERS:
    via(at(instance, 5.0, -5.7), "Metal1", "Metal3", 2, 1)
    via(at(instance, 1.75, 15.5), "Metal1", "Metal3")
    via(at(instance, 10.5, 17.5), "Metal1", "Metal3", 2, 1)
via(at("down", 1.5, -2.7), "Metal1", "Metal3")
via(at("down", 1.5, 11.7), "Metal1", "Metal3")
wire("Metal3", 0.5, at("down", 1.5, 11.7), (at("down", 1.5, 11.7)[0], RAIL_VDDL))

# bring the inputs down
for instance, net, *_ in SHIFTERS:
    x, y = at(instance, 3.2, 9.5)
    via((x, y), "Metal3", "Metal4")
    wire("Metal4", 0.3, (x, y), (x, HEIGHT - 0.15))
    kit.pin(top, "Metal4", net, x - 0.15, HEIGHT - 1.0, x + 0.15, HEIGHT)

# run the ladder's and the switch's controls down the left channel
# Each line drops from its shifter to its own level under the row, runs to its own column at
# x = 14 + index, and leaves the column at the ladder's end. The lines nest and never cross:
# a column further out leaves lower and reaches further. Entries are (net, shifter, output
# column, level, leaving height, x of the ladder pin or the switch's gate line).
CHANNEL = [
    ("TRIML", "up_trim", 11.6, 300.7 + LIFT, 11.3, 124.4),
    ("TRIMH", "up_trim", 10.8, 301.5 + LIFT, 12.1, 124.4),
    ("DL5", "up5", 11.6, 299.9 + LIFT, 12.9, 71.35),
    ("DH5", "up5", 10.8, 299.1 + LIFT, 13.7, 67.55),
    ("DL3", "up3", 11.6, 298.3 + LIFT, 14.5, 62.35),
    ("DH3", "up3", 10.8, 297.5 + LIFT, 15.3, 58.55),
    ("DL1", "up1", 11.6, 296.7 + LIFT, 16.1, 53.35),
    ("DH1", "up1", 10.8, 295.9 + LIFT, 16.9, 49.55),
    ("HL", "up_half", 11.6, 295.1 + LIFT, 17.7, 44.35),
    ("HH", "up_half", 10.8, 294.3 + LIFT, 18.5, 40.55),
    ("DH4", "up4", 10.8, 293.5 + LIFT, 216.2, 45.05),
    ("DL4", "up4", 11.6, 292.7 + LIFT, 217.0, 48.85),
    ("DH2", "up2", 10.8, 291.9 + LIFT, 217.8, 54.05),
    ("DL2", "up2", 11.6, 291.1 + LIFT, 218.6, 57.85),
    ("DH0", "up0", 10.8, 290.3 + LIFT, 219.4, 63.05),
    ("DL0", "up0", 11.6, 289.5 + LIFT, 220.2, 66.85),
]
for column, (net, instance, output, level, leaving, pin_x) in enumerate(CHANNEL):
    x = 14.0 + column
    start = at(instance, output, 6.0)
    for corner in (start, (start[0], level), (x, level), (x, leaving)):
        via(corner, "Metal3", "Metal4")
    wire("Metal4", 0.3, start, (start[0], level))
    wire("Metal3", 0.3, (start[0], level), (x, level))
    wire("Metal4", 0.3, (x, level), (x, leaving))
    if net.startswith("TRIM"):
        gate = (pin_x, 24.5 if net == "TRIMH" else leaving)
        via(gate, "Metal2", "Metal3")
    else:
        gate = (pin_x, 19.8 if leaving < 100.0 else 214.8)
    wire("Metal3", 0.3, (x, leaving), (pin_x, leaving), gate)

# drop PDL onto the second stage's pull-up
pdl = at("up_pd", 11.6, 6.0), at("stage", 48.56, 85.87)
for corner in (pdl[0], (pdl[0][0], 289.5 + LIFT), (pdl[1][0], 289.5 + LIFT)):
    via(corner, "Metal3", "Metal4")
via(pdl[1], "Metal2", "Metal4")
wire("Metal4", 0.3, pdl[0], (pdl[0][0], 289.5 + LIFT))
wire("Metal3", 0.3, (pdl[0][0], 289.5 + LIFT), (pdl[1][0], 289.5 + LIFT))
wire("Metal4", 0.3, (pdl[1][0], 289.5 + LIFT), pdl[1])

# run PDH, STROBEH and Q down the right channel
# They nest as on the left. Entries are (start, level, column, leaving height, end).
RIGHT = [
    (at("up_pd", 10.8, 6.0), 290.3 + LIFT, 282.0, 185.0, at("bias", 8.675, -5.6)),
    (at("up_strobe", 10.8, 6.0), 291.1 + LIFT, 283.0, 148.0, at("latch", 7.5, 1.8)),
    (at("down", 1.2, 2.0), 291.9 + LIFT, 284.0, 147.2, at("latch", 1.0, 2.6)),
]
for start, level, x, leaving, end in RIGHT:
    for corner in (start, (start[0], level), (x, level), (x, leaving), (end[0], leaving)):
        via(corner, "Metal3", "Metal4")
    via(end, "Metal2", "Metal4")
    wire("Metal4", 0.3, start, (start[0], level))
    wire("Metal3", 0.3, (start[0], level), (x, level))
    wire("Metal4", 0.3, (x, level), (x, leaving))
    wire("Metal3", 0.3, (x, leaving), (end[0], leaving))
    wire("Metal4", 0.3, (end[0], leaving), end)

# bring DECISION up to the top edge
decision = at("down", 2.4, 4.0)
via(decision, "Metal3", "Metal4")
wire("Metal4", 0.3, decision, (decision[0], HEIGHT - 0.15))
kit.pin(top, "Metal4", "DECISION", decision[0] - 0.15, HEIGHT - 1.0, decision[0] + 0.15, HEIGHT)

# feed the supplies down the right edge, VDD on Metal4 and VSS on Metal5
# VDD carries about 130 uA awake. The kit's technology LEF allows 2 mA/um on Metal2 to Metal5,
# 1 mA/um on Metal1 and 0.4 mA a via cut, so the narrowest supply line (0.5 um of Metal3 or
# Metal4) and the Metal1 straps (0.84 um or wider) each carry 0.8 mA or more.
wire("Metal4", 2.0, (287.0, 9.98), (287.0, RAIL_VDD))
via((287.0, RAIL_VDD), "Metal3", "Metal4", 2, 2)
wire("Metal5", 2.0, (WIDTH - 1.0, 113.3), (WIDTH - 1.0, RAIL_VSS))
via((WIDTH - 1.0, RAIL_VSS), "Metal3", "Metal5", 2, 2)

# strap VDD to the switch, the latch and the bias block
vdd = at("short", 33.26, 11.6), at("latch", 18.0, 25.9), at("bias", -2.05, -5.6)
for point, bottom in zip(vdd, ("Metal1", "Metal1", "Metal2")):
    via((287.0, point[1]), "Metal4", "Metal5", 2, 2)
    wire("Metal5", 2.0, (287.0, point[1]), point)
    via(point, bottom, "Metal5")
wire("Metal1", 0.84, (vdd[0][0] - 1.2, vdd[0][1]), vdd[0])

# strap VSS to the array's ring, the latch and the bias block
vss = at("array", 27.5, 56.3), at("latch", 30.0, -5.7), at("bias", 2.0, 22.5)
wire("Metal5", 2.0, (WIDTH - 1.0, vss[0][1]), vss[0])
wire("Metal5", 2.0, (WIDTH - 1.0, vss[2][1]), vss[2])
for point in vss:
    via(point, "Metal1", "Metal5")

# drop VDD onto the amplifier and the ladder
via((175.0, RAIL_VDD), "Metal3", "Metal4", 2, 1)
wire("Metal4", 1.0, (175.0, RAIL_VDD), at("stage", 16.6, 83.3))
via(at("stage", 16.6, 83.3), "Metal1", "Metal4", 2, 1)
via((92.3, RAIL_VDD), "Metal3", "Metal4")
wire("Metal4", 0.5, (92.3, RAIL_VDD), (92.3, 285.5 + LIFT), (97.9, 285.5 + LIFT), at("pair", 57.69, 43.5))
via(at("pair", 57.69, 43.5), "Metal2", "Metal4")
via((32.65, RAIL_VDD), "Metal3", "Metal4")
wire("Metal4", 0.5, (32.65, RAIL_VDD), at("ladder", 21.05, -36.28))
via(at("ladder", 21.05, -36.28), "Metal3", "Metal4")

# tie the substrate rings together
# The macro adds no diffusion and every block keeps its own ties, so every N+ area keeps the
# 20 um reach of LU.b that it has in its block. The input chopper's VSS strap joins the array's
# ring to the pair's.
wire("Metal1", 1.0, at("ladder", -19.2, 60.17), at("array", -27.5, 60.0))
wire("Metal1", 0.94, at("short", 0.76, -2.1), at("array", -7.1, -5.73))
wire("Metal2", 0.8, at("chopin", 17.1, 22.9), at("pair", -4.21, 12.5))
wire("Metal2", 0.8, at("array", -1.1, 126.7), at("chopin", 17.1, 0.3))
via(at("array", -1.1, 126.7), "Metal1", "Metal2", 2, 2)
wire("Metal1", 1.0, at("array", 27.53, 126.7), at("stage", -0.87, -1.93))

# carry CHOPCLK's two levels to the clock on Metal5
# They leave the shifter at the right end of the row and cross above the second stage and the
# pair, where no other line runs on Metal5.
for output, pin_x, level in ((10.8, 19.08, 310.5), (11.6, 15.88, 309.0)):
    start, end = at("up_chop", output, 6.0), at("clock", pin_x, 28.41)
    via(start, "Metal3", "Metal4")
    wire("Metal4", 0.3, start, (start[0], level))
    via((start[0], level), "Metal4", "Metal5")
    wire("Metal5", 0.3, (start[0], level), (end[0], level))
    via((end[0], level), "Metal3", "Metal5")
    wire("Metal3", 0.3, (end[0], level), end)

# run the chopping phases down the gap between the ladder and the pair
# Each phase drops on Metal4 from the clock, turns on Metal3 to its own column, and leaves the
# column on Metal3 into the input chopper's left edge. The load chopper's two phases branch off on
# the way. Entries are (net, clock pin x, turning height, column x, input chopper pin y).
PHASES = [
    ("P1", 13.48, 256.0, 80.8, 3.4),
    ("P1B", 14.68, 254.8, 82.0, 19.0),
    ("P2B", 20.28, 253.6, 83.2, 20.0),
    ("P2", 21.48, 252.4, 79.6, 2.4),
]
for net, pin_x, turn, column, pin_y in PHASES:
    start, end = at("clock", pin_x, 0.3), at("chopin", 0.5, pin_y)
    for corner in (start, (start[0], turn), (column, turn), (column, end[1])):
        via(corner, "Metal3", "Metal4")
    via(end, "Metal2", "Metal3")
    wire("Metal4", 0.3, start, (start[0], turn))
    wire("Metal3", 0.3, (start[0], turn), (column, turn))
    wire("Metal4", 0.3, (column, turn), (column, end[1]))
    wire("Metal3", 0.3, (column, end[1]), end)
for net, pin_x, load_y in (("P1B", 14.68, 13.6), ("P2B", 20.28, 2.4)):
    tap, end = at("clock", pin_x, 0.3), at("chopload", 0.5, load_y)
    via((tap[0], end[1]), "Metal3", "Metal4")
    via(end, "Metal2", "Metal3")
    wire("Metal3", 0.3, (tap[0], end[1]), end)

# feed the choppers and the clock
# VDD comes from the ladder's supply line at x = 32.65, VSS down from the row's rail. The input
# chopper's VDD follows the phases down a column of its own.
supply = 32.65
clock_vdd, clock_vss = at("clock", 0.5, 26.13), at("clock", 0.5, 0.53)
load_vdd, load_vss = at("chopload", 0.5, 14.8), at("chopload", 0.5, 0.53)
via((supply, clock_vdd[1]), "Metal1", "Metal4")
wire("Metal1", 0.84, (supply, clock_vdd[1]), clock_vdd)
via((supply, load_vdd[1]), "Metal3", "Metal4")
via(load_vdd, "Metal1", "Metal3")
wire("Metal3", 0.5, (supply, load_vdd[1]), load_vdd)
ground = 35.0
via((ground, RAIL_VSS), "Metal3", "Metal4")
wire("Metal4", 0.5, (ground, RAIL_VSS), (ground, load_vss[1]))
via((ground, clock_vss[1]), "Metal1", "Metal4")
wire("Metal1", 0.84, (ground, clock_vss[1]), clock_vss)
via((ground, load_vss[1]), "Metal3", "Metal4")
via(load_vss, "Metal1", "Metal3")
wire("Metal3", 0.5, (ground, load_vss[1]), load_vss)
chopin_vdd, column, level = at("chopin", 0.5, 21.5), 78.4, 251.0
via((supply, level), "Metal3", "Metal4")
wire("Metal3", 0.5, (supply, level), (column, level))
via((column, level), "Metal3", "Metal4")
wire("Metal4", 0.5, (column, level), (column, chopin_vdd[1]))
via((column, chopin_vdd[1]), "Metal3", "Metal4")
wire("Metal3", 0.5, (column, chopin_vdd[1]), chopin_vdd)
via(chopin_vdd, "Metal2", "Metal3")

# label the supplies on the top edge
for net, x, y in (("VDDL", 195.0, RAIL_VDDL), ("VDD", 200.0, RAIL_VDD), ("VSS", 210.0, RAIL_VSS)):
    via((x, y), "Metal3", "Metal4", 2, 1)
    wire("Metal4", 1.0, (x, y), (x, HEIGHT - 0.5))
    kit.pin(top, "Metal4", net, x - 0.5, HEIGHT - 1.0, x + 0.5, HEIGHT)

# check the flat macro
# It must hold exactly the blocks' shapes and this wiring, which a clash of cell names would break.
for index in layout.layer_indexes():
    info = layout.get_info(index)
    found = db.Region(top.begin_shapes_rec(index))
    wanted = db.Region(top.shapes(index))
    for instance in top.each_inst():
        if instance.cell.name.startswith("via_stack"):
            wanted.insert(instance.cell.begin_shapes_rec(index), instance.cplx_trans)
    for cell, trans in places.values():
        part = parts[cell][0]
        source = part.find_layer(info)
        if source is not None:
            wanted.insert(part.top_cell().begin_shapes_rec(source), trans.to_itrans(part.dbu))
    if (found ^ wanted).count():
        fail(f"the flat macro differs from its blocks and wiring on {info}")
print(f"front_end: {len(places)} placed blocks and the wiring agree on all {len(layout.layer_indexes())} layers")

kit.write(layout)
