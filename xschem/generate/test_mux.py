"""test_mux schematic"""

import sys

from sheet import Gates, Sheet

LP = 0.5
LN = 0.35
LSTATIC = 1


def build(path):
    s = Sheet()
    ports = [("iopin", "vin"), ("iopin", "vss"), ("ipin", "clk_int"), ("ipin", "tclk"),
             ("ipin", "test_en"), ("ipin", "test_ext"), ("opin", "clk"), ("opin", "tmode"),
             ("opin", "clk_mon")]
    for i, (kind, name) in enumerate(ports):
        s.port(kind, name, -400, -400 + 40 * i)
    s.text("tclk, test_en and test_ext are vddio level and reach gates only. The pull-downs are", -400, -900 + 60)
    s.text("n+ diffusions in the substrate, so no vddio level touches a diffusion of the vin domain.", -400, -900 + 90)
    s.text("Static pfets are 1 um long and nfets 0.35 um, because shorter low-Vt devices leak 0.15 to 0.2 uA each at ff 70 C.", -400, -900 + 120)
    gates = Gates(s, LP, LN)
    inv, nand, nor2, tg = gates.inv, gates.nand, gates.nor2, gates.tg

    # Hold floating pads low
    for pad in ("test_en", "test_ext", "tclk"):
        x = gates.place()
        s.fet("nfet", "MNpd_" + pad, x, 200, pad, "vin", "vss", "vss", 0.42, 10,
              "weak pull-down, under 1 uA from the tester", model="nfet_01v8")

    # Bring the pads into the vin domain
    inv("en1", "test_en", "en_b", 1, 0.42, "pad on gates only, long p for leakage", lp=LSTATIC)
    inv("en2", "en_b", "tmode", 1, 0.42, "drives ring and gating, long p", lp=LSTATIC)
    inv("ext", "test_ext", "ext_b", 1, 0.42, "pad on gates only, long p", lp=LSTATIC)
    inv("ck1", "tclk", "tclk_b", 2, 1, "pad on gates only, edges at 0.70 V")
    inv("ck2", "tclk_b", "tclk_v", 4, 2, "drives the select gate")

    # Select the tester clock only when both modes are set
    nor2("sel", "en_b", "ext_b", "sel", 2, 0.42, "static select, stacked long pull-up", lp=LSTATIC)
    inv("sel", "sel", "sel_b", 1, 0.42, "select complement, long p", lp=LSTATIC)
    tg("int", "clk_int", "clk", "sel_b", "sel", 4, 4, "a few kohm into the driver input at ss")
    tg("ext", "tclk_v", "clk", "sel", "sel_b", 4, 4, "a few kohm into the driver input at ss")

    # Gate the monitor clock with test mode
    nand("mon", "clk_int", "tmode", "mon_b", 1, 2, "monitor gate, stacked pull-down")
    inv("mon", "mon_b", "clk_mon", 2, 1, "drives the level shifter input")
    s.write(path, "xschem/generate/test_mux.py")


if __name__ == "__main__":
    build(sys.argv[1])
