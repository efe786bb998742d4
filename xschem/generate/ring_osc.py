"""ring_osc schematic"""

import sys

from sheet import Sheet

LRING = 0.35
LQUIET = 1
LOUT = 0.5


def build(path, stages=5, ratio=8, unit=(2, 1), core_units=10, fixed_units=11,
          rsegments=8, rlength=60, nbias=(4, 1), starve=((2, 1), (1, 1)),
          inverter=(1, 0.5), startup=(0.42, 20), divide=0.82, output=(1.5, 0.5)):
    s = Sheet()
    ports = [("iopin", "vin"), ("iopin", "vss"), ("ipin", "pg"), ("ipin", "tmode"),
             ("ipin", "ftrim2"), ("ipin", "ftrim1"), ("ipin", "ftrim0"), ("opin", "clk_int")]
    for i, (kind, name) in enumerate(ports):
        s.port(kind, name, -400, -400 + 40 * i)
    s.text("Bias is a beta multiplier in weak inversion, I = n UT ln(%d) / R, so it runs while the ring is stopped." % ratio, -400, -840)
    s.text("Trim adds 1, 2 and 4 units to %d fixed units, a step of 5 to 9 %%. The ring diode is %gx the n starve" % (fixed_units, divide), -400, -800)
    s.text("so that 10 MHz at 27 C takes code 1 at ff, 3 at tt and 5 at ss, each with a code to spare at either end.", -400, -760)
    s.text("pg reaches nfet gates only. A pfet gate at pg would draw drain leakage (GIDL) with pg above vin.", -400, -720)
    s.text("The loop NAND holds r0 high while pg is high and tmode is low, so clk_int rests low.", -400, -680)
    s.text("run follows a falling runr only while the last ring node is low, when r0 is already high.", -400, -640)

    grid = {"x": 0, "y": 0}

    def place(row=None):
        grid["x"] += 220
        if grid["x"] > 6000:
            grid["x"] = 220
            grid["y"] += 500
        return grid["x"], grid["y"]

    def fet(kind, name, d, g, src, b, w, l, why):
        x, y = place()
        s.fet(kind, name, x, y, d, g, src, b, w, l, why)

    # Bias core
    wpu, lpu = unit
    wnb, lnb = nbias
    fet("nfet", "MNcore", "nb", "nb", "vss", "vss", wnb, lnb, "weak inversion at 0.3 uA")
    for k in range(ratio):
        fet("nfet", "MNk%d" % k, "pb", "nb", "rs0", "vss", wnb, lnb, "copy %d of %d, sets ln(K)" % (k + 1, ratio))
    for k in range(rsegments):
        x, y = place()
        top = "rs%d" % k
        bottom = "vss" if k == rsegments - 1 else "rs%d" % (k + 1)
        s.res("R%d" % k, x, y, top, bottom, "vss", 0.35, rlength, "sets core current, segment %d" % (k + 1))
    for k in range(core_units):
        fet("pfet", "MPd%d" % k, "pb", "pb", "vin", "vin", wpu, lpu, "mirror diode, unit %d" % (k + 1))
    for k in range(core_units):
        fet("pfet", "MPm%d" % k, "nb", "pb", "vin", "vin", wpu, lpu, "mirror output, unit %d" % (k + 1))

    # Start-up
    wsu, lsu = startup
    fet("pfet", "MPsu0", "sm", "vss", "vin", "vin", wsu, lsu, "weak pull-up, stacked, tens of nA")
    fet("pfet", "MPsu1", "su", "vss", "sm", "vin", wsu, lsu, "weak pull-up, stacked, tens of nA")
    fet("nfet", "MNsu", "su", "nb", "vss", "vss", 4 * wnb, lnb, "4x core, sinks the pull-up once running")
    fet("nfet", "MNkick", "pb", "su", "vss", "vss", 0.42, 1, "pulls mirror gate down while su is high")

    # Trim bits
    for bit in range(3):
        fet("pfet", "MPtb%d" % bit, "ftb%d" % bit, "ftrim%d" % bit, "vin", "vin", 0.42, LQUIET, "static, long L for leakage")
        fet("nfet", "MNtb%d" % bit, "ftb%d" % bit, "ftrim%d" % bit, "vss", "vss", 0.42, LRING, "static trim bit")

    # Trim current into the ring bias
    for k in range(fixed_units):
        fet("pfet", "MPf%d" % k, "nt", "pb", "vin", "vin", wpu, lpu, "fixed trim unit %d" % (k + 1))
    for bit in range(3):
        for k in range(2 ** bit):
            fet("pfet", "MPu%d_%d" % (bit, k), "tu%d" % bit, "pb", "vin", "vin", wpu, lpu, "bit %d unit %d" % (bit, k + 1))
        fet("pfet", "MPsw%d" % bit, "nt", "ftb%d" % bit, "tu%d" % bit, "vin", 1, LQUIET, "off leakage below 1 unit at ff 70 C")

    # Ring bias diodes
    (wps, lps), (wns, lns) = starve
    fet("nfet", "MNt", "nt", "nt", "vss", "vss", divide * wns, lns, "%gx ring n starve, sets ring current" % divide)
    fet("nfet", "MNr", "pr", "nt", "vss", "vss", wns / 2, lns, "half copy to p side, saves bias")
    fet("pfet", "MPr", "pr", "pr", "vin", "vin", wps / 2, lps, "half of ring p starve")

    # Run enable
    fet("pfet", "MPtm", "tmb", "tmode", "vin", "vin", 0.42, LQUIET, "static, long L for leakage")
    fet("nfet", "MNtm", "tmb", "tmode", "vss", "vss", 0.42, LRING, "static mode")
    fet("pfet", "MPrun", "runa", "pr", "vin", "vin", 0.42, 1, "bias-limited pull-up, no pg on a pfet gate")
    fet("nfet", "MNrun1", "runa", "pg", "xrun", "vss", 0.42, LRING, "pg gate only")
    fet("nfet", "MNrun2", "xrun", "tmb", "vss", "vss", 0.42, LRING, "tmode overrides pg")
    fet("pfet", "MPrb", "runb", "runa", "vin", "vin", 0.42, LQUIET, "long L for leakage")
    fet("nfet", "MNrb", "runb", "runa", "vss", "vss", 0.42, LRING, "squares the slow runa edge")
    fet("pfet", "MPrr", "runr", "runb", "vin", "vin", 0.42, LQUIET, "long L for leakage")
    fet("nfet", "MNrr", "runr", "runb", "vss", "vss", 0.42, LRING, "min size")

    # Stop only while r4 is low, so r0 is already high and no phase is cut short
    last = "r%d" % (stages - 1)
    fet("pfet", "MPsa", "sx", "runr", "vin", "vin", 0.42, LQUIET, "hold latch, long L for leakage")
    fet("pfet", "MPsb", "hold", last, "sx", "vin", 0.42, LRING, "light load on the ring node")
    fet("pfet", "MPsc", "hold", "run", "sx", "vin", 0.42, LQUIET, "hold latch, long L for leakage")
    fet("nfet", "MNsa", "hold", "runr", "vss", "vss", 0.42, LRING, "hold latch")
    fet("nfet", "MNsb", "hold", last, "sy", "vss", 0.42, LRING, "light load on the ring node")
    fet("nfet", "MNsc", "sy", "run", "vss", "vss", 0.42, LRING, "hold latch")
    fet("pfet", "MPsr", "run", "hold", "vin", "vin", 1, LQUIET, "drives NAND gates")
    fet("nfet", "MNsr", "run", "hold", "vss", "vss", 0.42, LRING, "drives NAND gates")

    # Ring, a NAND then inverters
    wpi, wni = inverter
    nodes = ["r%d" % k for k in range(stages)]
    for k in range(stages):
        a = nodes[k - 1]
        y = nodes[k]
        fet("pfet", "MPs%d" % k, "u%d" % k, "pr", "vin", "vin", wps, lps, "starve, mirrors MPr")
        fet("pfet", "MPi%d" % k, y, a, "u%d" % k, "vin", wpi, LRING, "ring, strong vs. starve at ss")
        if k == 0:
            fet("pfet", "MPh%d" % k, y, "run", "u%d" % k, "vin", wpi, LRING, "holds r0 high while stopped")
            fet("nfet", "MNi%d" % k, y, a, "x%d" % k, "vss", 2 * wni, LRING, "ring, stacked so doubled")
            fet("nfet", "MNh%d" % k, "x%d" % k, "run", "d%d" % k, "vss", 2 * wni, LRING, "run, stacked so doubled")
        else:
            fet("nfet", "MNi%d" % k, y, a, "d%d" % k, "vss", wni, LRING, "ring, strong vs. starve at ss")
        fet("nfet", "MNs%d" % k, "d%d" % k, "nt", "vss", "vss", wns, lns, "starve, mirrors MNt")

    # Output buffer
    fet("pfet", "MPo1", "ob", nodes[1], "vin", "vin", 0.42, LOUT, "small, L 0.5 for leakage")
    fet("nfet", "MNo1", "ob", nodes[1], "vss", "vss", 0.42, LRING, "small, slow ring edge")
    fet("pfet", "MPo2", "clk_int", "ob", "vin", "vin", output[0], LOUT, "mux and 20 fF clk, L 0.5 for leakage")
    fet("nfet", "MNo2", "clk_int", "ob", "vss", "vss", output[1], LRING, "mux and 20 fF clk")
    s.write(path, "xschem/generate/ring_osc.py")


if __name__ == "__main__":
    build(sys.argv[1])
