# Level shifter down layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from channel import device, dummy, place, route

layout, top = kit.new("level_down")

# lay out both inverters, each n and p row sharing its middle supply strip
N_ROW = [device("nmosHV", 1.0, 0.45, ["YB", "VSS", "Y"], ["A", "YB"])]
P_ROW = [device("pmosHV", 3.0, 0.45, ["YB", "VDDL", "Y"], ["A", "YB"])]
place(N_ROW, 0.0)
place(P_ROW, 0.0)

# wire both channels and label the ports
ORDER = [["A"], ["YB"], ["Y"]]
COLUMNS = {"YB": 0.4, "A": 1.2, "Y": 2.4}
route(top, [(N_ROW, "VSS", "ptap1", True)], [(P_ROW, "VDDL", "ntap1", True)],
      (ORDER, ORDER), COLUMNS, [], 0.0, ["A", "Y"])

kit.write(layout)
