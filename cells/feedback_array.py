#!/usr/bin/env python3
# Feedback array netlist writer

from pathlib import Path

UNIT = "w=0.6u l=119.77u"
INPUT_UNIT = "w=0.6u l=117.42u"


def string(prefix, start, nodes, end):
    """Units in series from start to end through the named inner nodes."""
    ends = [start, *nodes, end]
    return [f"XR{prefix}{index} {ends[index - 1]} {ends[index]} VSS rppd {UNIT}" for index in range(1, len(ends))]


def netlist():
    feedback = [f"FB{index}" for index in range(1, 16)]
    reference = [f"RS{index}" for index in range(1, 15)]
    lines = [
        "* Feedback resistor array, typed out by feedback_array.py",
        "",
        ".subckt feedback_array BRP BRN VP VN OUT REF VSS",
        "",
        "* take the bridge pins",
        "* Every unit is 0.6u wide, which keeps an 816 kOhm string near 0.2 pF. R1 is drawn 50/51 as long",
        "* as a unit, so each input leg reaches 51 kOhm with the bridge's own 1 kOhm.",
        f"XR1A BRN VN VSS rppd {INPUT_UNIT}",
        f"XR1B BRP VP VSS rppd {INPUT_UNIT}",
        "",
        "* feed back from OUT, 16 units",
        *string("2A", "VN", feedback, "OUT"),
        "",
        "* tie VP to the ladder, 15 units",
        "* The ladder's own output resistance is the sixteenth unit.",
        *string("2B", "VP", reference, "REF"),
        ".ends feedback_array",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = Path(__file__).with_suffix(".sp")
    path.write_text(netlist())
    print(f"wrote {path}")
