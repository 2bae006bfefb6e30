# StrongARM latch layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from channel import GAP, device, dummy, place, route

layout, top = kit.new("strongarm_latch")

# lay out the n-channel row, mirrored about the input pair
# The input pair is ABBA with two 4 um fingers a letter about one drain strip. Every other pair
# is interdigitated so that the right half is the mirror image of the left with each net swapped
# for its partner (M3 M4 | pair | M3 M4), which gives OP and ON, and XP and XN, mirrored wiring.
N_ROW = [
    device("nmosHV", 2.0, 0.45, ["Q", "SA", "VSS"], ["SETB", "QB"]),
    device("nmosHV", 1.0, 0.45, ["SETB", "VSS", "OPB"], ["OPB", "OP"]),
    device("nmosHV", 1.0, 2.0, ["VSS", "TAIL"], ["CLK"]),
    dummy("nmosHV", 3.0, 2.0, "VSS"),
    device("nmosHV", 3.0, 2.0, ["XP", "OP"], ["ON"]),
    device("nmosHV", 3.0, 2.0, ["XN", "ON"], ["OP"]),
    dummy("nmosHV", 4.0, 2.0, "VSS"),
    device("nmosHV", 4.0, 2.0, ["TAIL", "XP", "TAIL", "XN", "TAIL", "XN", "TAIL", "XP", "TAIL"],
           ["INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP"]),
    dummy("nmosHV", 4.0, 2.0, "VSS"),
    device("nmosHV", 3.0, 2.0, ["OP", "XP"], ["ON"]),
    device("nmosHV", 3.0, 2.0, ["ON", "XN"], ["OP"]),
    dummy("nmosHV", 3.0, 2.0, "VSS"),
    device("nmosHV", 1.0, 2.0, ["TAIL", "VSS"], ["CLK"]),
    device("nmosHV", 1.0, 0.45, ["ONB", "VSS", "RESETB"], ["ON", "ONB"]),
    device("nmosHV", 2.0, 0.45, ["VSS", "SB", "QB"], ["Q", "RESETB"]),
]

# lay out the p-channel row, mirrored about the cross-coupled pair
# M5 and M6 are interdigitated in pairs of 1 um fingers, and each precharge pair shares its VDD strip.
P_ROW = [
    device("pmosHV", 2.0, 0.45, ["VDD", "Q", "VDD"], ["SETB", "QB"]),
    device("pmosHV", 2.0, 0.45, ["SETB", "VDD", "OPB"], ["OPB", "OP"]),
    device("pmosHV", 2.0, 0.45, ["OP", "VDD", "XP"], ["CLK", "CLK"]),
    dummy("pmosHV", 1.0, 2.0, "VDD"),
    device("pmosHV", 1.0, 2.0, ["VDD", "OP", "VDD", "ON", "VDD", "OP", "VDD", "ON", "VDD"],
           ["ON", "ON", "OP", "OP", "ON", "ON", "OP", "OP"]),
    dummy("pmosHV", 1.0, 2.0, "VDD"),
    device("pmosHV", 2.0, 0.45, ["XN", "VDD", "ON"], ["CLK", "CLK"]),
    device("pmosHV", 2.0, 0.45, ["ONB", "VDD", "RESETB"], ["ON", "ONB"]),
    device("pmosHV", 2.0, 0.45, ["VDD", "QB", "VDD"], ["Q", "RESETB"]),
]

# centre both rows on one line
n_width = place(N_ROW, 0.0)
p_width = place(P_ROW, 0.0)
place(P_ROW, (n_width - p_width) / 2)

# nest the pairs' tracks about XP and XN, reversed in the upper channel
# Every net of a pair then has its partner's neighbours, and the pair's stubs and jumpers
# come out the same length. A 1.1 fF excess on XN alone moved the offset by 2.2 mV.
PARTNERS = [("OP", "ON"), ("XP", "XN"), ("OPB", "ONB"), ("SETB", "RESETB"), ("Q", "QB"), ("INP", "INN")]
MIRRORED = ["Q", "SETB", "OPB", "INP", "OP", "XP", "XN", "ON", "INN", "ONB", "RESETB", "QB"]
LOWER_ORDER = [["SA", "TAIL", "SB"], ["CLK"]] + [[net] for net in MIRRORED]
UPPER_ORDER = [["CLK"]] + [[net] for net in reversed(MIRRORED) if net not in ("INP", "INN")]

# place the Metal3 columns, each pair's mirrored about the centre line
centre = (GAP + n_width) / 2
LEFT_COLUMNS = {"SETB": 7.58, "OPB": 9.58, "OP": 27.18, "XP": 29.58, "Q": 30.4}
columns = {"CLK": 31.6, **LEFT_COLUMNS}
for first, second in PARTNERS:
    if first in LEFT_COLUMNS:
        columns[second] = 2 * centre - LEFT_COLUMNS[first]

route(top, [(N_ROW, "VSS", "ptap1", True)], [(P_ROW, "VDD", "ntap1", True)],
      (LOWER_ORDER, UPPER_ORDER), columns, PARTNERS, centre, ["INP", "INN", "CLK", "Q", "QB"])

kit.write(layout)
