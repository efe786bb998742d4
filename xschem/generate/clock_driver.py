"""clock_driver schematic"""

import sys

from sheet import Gates, Sheet

LP = 0.35
LN = 0.15


def build(path, buf=((12, 3), (48, 12), (200, 56)), nand_latch=(12, 2), rdel=(0.35, 50), cdel=3):
    s = Sheet()
    for i, (kind, p) in enumerate([("iopin", "vin"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "pg"), ("opin", "ph1"), ("opin", "ph2")]):
        s.port(kind, p, -400, -400 + 40 * i)
    gates = Gates(s, LP, LN)
    inv, nand = gates.inv, gates.nand

    def tg(tag, a, y, gn, gp, w, why):
        gates.tg(tag, a, y, gn, gp, w[0], w[1], why)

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
        x = gates.place()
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
