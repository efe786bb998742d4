"""level_shifter schematic"""

import sys

from sheet import Sheet


def build(path, input_width=6, pullup=(0.42, 1.5)):
    s = Sheet()
    for i, (kind, name) in enumerate([("iopin", "vin"), ("iopin", "vddio"), ("iopin", "vss"),
                                      ("ipin", "in"), ("opin", "out")]):
        s.port(kind, name, -400, -400 + 40 * i)
    s.text("The latch takes only gates from the vin domain, so it draws nothing from vin when vddio is 0 V.", -400, -840)
    s.text("Ratio set at ss 0 C with vin 0.70 V against vddio 1.98 V, where the pull-up is strongest.", -400, -810)

    # Complement of the input
    s.fet("pfet", "MPi", 260, 0, "in_b", "in", "vin", "vin", 1, 0.5, "input complement, 0.5 um against leakage")
    s.fet("nfet", "MNi", 260, 200, "in_b", "in", "vss", "vss", 0.84, 0.35, "input complement, 0.35 um against leakage")

    # Cross-coupled latch on vddio
    s.fet("nfet", "MN1", 520, 200, "x", "in", "vss", "vss", input_width, 0.15,
          "low-Vt pull-down overpowers the pull-up at 0.70 V")
    s.fet("nfet", "MN2", 780, 200, "x_b", "in_b", "vss", "vss", input_width, 0.15,
          "low-Vt pull-down overpowers the pull-up at 0.70 V")
    s.fet("pfet", "MP1", 520, 0, "x", "x_b", "vddio", "vddio", pullup[0], pullup[1],
          "long, weak pull-up", model="pfet_01v8")
    s.fet("pfet", "MP2", 780, 0, "x_b", "x", "vddio", "vddio", pullup[0], pullup[1],
          "long, weak pull-up", model="pfet_01v8")

    # Output buffer on vddio
    s.fet("pfet", "MPo", 1040, 0, "out", "x", "vddio", "vddio", 1.5, 0.15, "low trip, evens out the slow rise of x", model="pfet_01v8")
    s.fet("nfet", "MNo", 1040, 200, "out", "x", "vss", "vss", 2, 0.15, "low trip, evens out the slow rise of x", model="nfet_01v8")
    s.write(path, "xschem/generate/level_shifter.py")


if __name__ == "__main__":
    build(sys.argv[1])
