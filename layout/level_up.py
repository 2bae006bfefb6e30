# Level shifter up layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from channel import device, dummy, place, route

layout, top = kit.new("level_up")

# lay out the n-channel side, the 1.2 V inverter apart from the thick oxide
# Its gate is taken out 0.7 um to the left of the device, because a 0.13 um gate leaves no room
# for a contact between its two strips.
HV_N = [
    device("nmosHV", 4.0, 0.45, ["VSS", "X", "VSS", "XB", "VSS"], ["A", "A", "AB", "AB"]),
    device("nmosHV", 2.0, 0.45, ["Y", "VSS", "YB"], ["X", "XB"]),
]
LV_N = [device("nmos", 1.0, 0.13, ["AB", "VSS"], ["A"], gap=1.2, shift=-0.7)]

# lay out the p-channel side, the cross-coupled pair in the VDD well and the 1.2 V device in its own
HV_P = [
    device("pmosHV", 0.5, 1.0, ["X", "VDD", "XB"], ["XB", "X"]),
    device("pmosHV", 4.0, 0.45, ["Y", "VDD", "YB"], ["X", "XB"]),
]
LV_P = [device("pmos", 2.0, 0.13, ["AB", "VDDL"], ["A"], gap=1.2, shift=-0.7)]

# start the VDD row 5 um after the 1.2 V row, for the wells' and buried layers' spacings
lv_end = place(LV_N, 0.0)
place(LV_P, 0.0)
place(HV_N, lv_end + 1.6)
place(HV_P, lv_end + 5.0)

# wire both channels and label the ports
ORDER = [["A"], ["AB"], ["X"], ["XB"], ["Y"], ["YB"]]
COLUMNS = {"A": 3.2, "AB": 4.4, "X": 8.4, "XB": 9.6, "Y": 10.8, "YB": 11.6}
route(top, [(HV_N, "VSS", "ptap1", True), (LV_N, "VSS", "ptap1", False)],
      [(HV_P, "VDD", "ntap1", True), (LV_P, "VDDL", "ntap1", False)],
      (ORDER, ORDER), COLUMNS, [], 0.0, ["A", "Y", "YB"])

kit.write(layout)
