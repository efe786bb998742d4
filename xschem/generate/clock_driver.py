"""clock_driver schematic"""

import sys

from sheet import Sheet

LP = 0.35
LN = 0.15


def build(path, buf=((12, 3), (48, 12), (200, 56)), nand_latch=(12, 2), rdel=(0.35, 50), cdel=3):
    s = Sheet()
    for i, (kind, p) in enumerate([("iopin", "vin"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "pg"), ("opin", "ph1"), ("opin", "ph2")]):
        s.port(kind, p, -400, -400 + 40 * i)
    col = [0]

    def place():
        col[0] += 1
        return 260 * col[0]

    def inv(tag, a, y, wp, wn, why, lp=LP, ln=LN):
        x = place()
        s.fet("pfet", "MP" + tag, x, 0, y, a, "vin", "vin", wp, lp, why)
        s.fet("nfet", "MN" + tag, x, 200, y, a, "vss", "vss", wn, ln, why)

    def nand(tag, a, b, y, wp, wn, why):
        x = place()
        s.fet("pfet", "MPA" + tag, x, 0, y, a, "vin", "vin", wp, LP, why)
        s.fet("nfet", "MNA" + tag, x, 200, y, a, "nd" + tag, "vss", wn, LN, why)
        x = place()
        s.fet("pfet", "MPB" + tag, x, 0, y, b, "vin", "vin", wp, LP, why)
        s.fet("nfet", "MNB" + tag, x, 200, "nd" + tag, b, "vss", "vss", wn, LN, why)

    def nor2(tag, a, b, y, wp, wn, why):
        x = place()
        s.fet("pfet", "MPA" + tag, x, 0, "nr" + tag, a, "vin", "vin", wp, LP, why)
        s.fet("nfet", "MNA" + tag, x, 200, y, a, "vss", "vss", wn, LN, why)
        x = place()
        s.fet("pfet", "MPB" + tag, x, 0, y, b, "nr" + tag, "vin", wp, LP, why)
        s.fet("nfet", "MNB" + tag, x, 200, y, b, "vss", "vss", wn, LN, why)

    def tg(tag, a, y, gn, gp, w, why, l=(LN, LP)):
        x = place()
        s.fet("pfet", "MPT" + tag, x, 0, a, gp, y, "vin", w[0], l[1], why)
        s.fet("nfet", "MNT" + tag, x, 200, a, gn, y, "vss", w[1], l[0], why)

    # pg enters on gates only
    inv("pg", "pg", "pgb", 1, 0.42, "pg on gates only, min size")
    inv("ck1", "clk", "clkb", 1.5, 0.5, "input load about 5 fF")
    inv("ck2", "clkb", "clkd", 1.5, 0.5, "delays NAND clock past latch close")
    tg("in", "pgb", "en", "clkb", "clk", (1, 0.42), "latch open while clk low")
    inv("hb", "en", "enb", 1, 0.42, "latch keeper")
    inv("hf", "enb", "enf", 0.42, 0.42, "weak keeper, long L", lp=1, ln=1)
    tg("fb", "enf", "en", "clk", "clkb", (0.42, 0.42), "keeper gate while clk high")
    nand("g", "clkd", "en", "gclkb", 1.5, 1, "gated clock")
    inv("g", "gclkb", "gclk", 1.5, 0.5, "gated clock, true")
    nand("n1", "gclkb", "p2r", "p1a", nand_latch[0], nand_latch[1], "non-overlap latch, n stack")
    nand("n2", "gclk", "p1r", "p2a", nand_latch[0], nand_latch[1], "non-overlap latch, n stack")
    for phase in ("1", "2"):
        x = place()
        s.res("R" + phase, x, 0, "p%sa" % phase, "p%sr" % phase, "vss", rdel[0], rdel[1], "RC sets the non-overlap floor at ff")
        s.cap("C" + phase, x, 200, "p%sr" % phase, "vss", cdel, cdel, "RC delay, supply independent")
    for phase in ("1", "2"):
        nets = ["p%sa" % phase, "p%sb" % phase, "p%sc" % phase, "ph" + phase]
        for i, (wp, wn) in enumerate(buf):
            why = "pull-up for edges at ss 0 C 0.70 V" if i == len(buf) - 1 else "taper about 4"
            inv("b%s%d" % (phase, i + 1), nets[i], nets[i + 1], wp, wn, why)
    s.write(path, "xschem/generate/clock_driver.py")


if __name__ == "__main__":
    build(sys.argv[1])
